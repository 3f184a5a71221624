Real-number model
=================

model/fogs_dac.sv is a real-number SystemVerilog model of the macrocell for Icarus Verilog (``iverilog -g2012``). The module fogs_dac puts the encoder's own RTL (rtl/fogs_encoder.sv) in front of fogs_dac_core, which holds the 19 elements of the analog part and the two loads. Every element has its own current, output conductance, switching instant and edge, read at time 0 from a parameter file, so the same model serves every corner and mismatch sample. The linearity testbench makes that file from its own transistor runs and compares the model with them.

Ports
-----

=============  =========  ================================================================
Port           Direction  Function
=============  =========  ================================================================
CLK            input      sample clock, the elements latch on its fall
RST_N          input      fogs_dac only, asynchronous reset of the encoder, code 0 while low
D[7:0]         input      fogs_dac only, straight binary code, registered on the CLK rise
T[15:1]        input      fogs_dac_core only, thermometer bits
B[3:0]         input      fogs_dac_core only, binary bits
IOUTP, IOUTN   real out   current into each load (A)
VOUTP, VOUTN   real out   voltage across each load (V)
=============  =========  ================================================================

Both modules take the real parameter REFRESH_PS (10 ps unless set). The outputs are updated at every breakpoint of the waveform and every REFRESH_PS in between, or at the breakpoints only when it is 0. The latency is that of the macrocell: a code registered on a CLK rise is latched by the elements at the next fall and switches after it. A reset reaches the outputs at the next fall. Only a fall from 1 to 0 latches, and an element whose input is unknown at a fall keeps its state and is reported with ``$error``. At time 0 every element is on IOUTN and both loads are settled.

Equations
---------

Element k (T1 to T15, then B0 to B3) carries the current I_k into whichever output it is steered to and has the output conductance G_k towards that output. Its share w_k of the current on IOUTP moves linearly from the old side to the new one over 1.25 e_k, centred on t_f + t_k, where t_f is the CLK fall, t_k the switching instant and e_k the 10 to 90 % edge of the parameter file. Its conductance moves to the new side at t_f + t_k. With u_k = 1 while the conductance is on IOUTP, the currents into the loads are::

    I_P = sum(w_k I_k) - sum(u_k G_k) V_P
    I_N = sum((1 - w_k) I_k) - sum((1 - u_k) G_k) V_N

and each load (R = 75 ohm, C = 2 pF) obeys::

    C dV_P/dt = I_P - V_P / R

and likewise for V_N. Between two breakpoints (the start and end of a ramp, a switching instant) the source current is linear in time and the conductance constant, so the model solves the load in closed form and also integrates the charge delivered into each load. Voltages and charges are therefore exact at any instant, and the average of the output over any interval is exact. Event times are kept on the 1 fs grid of the timescale.

Once every element has settled, the differential output current is::

    I_P - I_N = A_P / (1 + R G_P) - A_N / (1 + R G_N)

where A is the sum of the element currents on a side and G the sum of their conductances. This settled value is what the 256-code ramp compares with the DC sweep of the transistors.

Parameter file
--------------

The file is named by the plusarg ``+parameters=PATH``. Lines that start with # are comments and blank lines are skipped. Then come exactly 19 lines in the order T1 to T15, B0, B1, B2, B3:

==============  ====  ===================================================================
Field           Unit  Meaning
==============  ====  ===================================================================
name            none  T1 .. T15, B0 .. B3, in that order
current_a       A     current into the load at 0 V output
conductance_s   S     output conductance
delay_s         s     CLK fall at the pin to the gate-pair crossing of the element
edge_s          s     10 to 90 % edge of the element's output current
==============  ====  ===================================================================

An ideal file gives every unary element 16 x 4 mA / 255, the binary ones 8, 4, 2 and 1 times 4 mA / 255, no conductance, and any common delay and edge. The model ends the run with ``$fatal`` (a non-zero exit of vvp) when the plusarg is missing, the file cannot be opened, a line does not hold a name and four numbers, a name is out of order, the count is not 19, a value is not finite, a delay or edge is negative, or a delay is below 0.625 of its edge, because the ramp would then start before the fall that latches it. tests/cases/model_ideal.txt is an ideal file with a 200 ps delay and a 100 ps edge. fogs/model.py writes and reads the same format with the same rules.

Parameters from the linearity testbench
---------------------------------------

The linearity testbench (benches/linearity.py, bench linearity of signoff/fogs.toml) makes the parameters in every run, so at every corner and on every mismatch sample, from the same extracted array, bias and switches as the sweep that gives the transistors' INL (Design review of the architecture, R2).

The currents and conductances come from the DC session of the run. Each element is measured alone with IOUTP at two load offsets, 0 and 0.3 V. G_k is the drop of its IOUTP current over the rise of the IOUTP voltage between the two, so it includes whatever the other, idle switches add at that node. I_k is the solution of 19 linear equations in which the settled model reproduces each element's measured differential step from code 0 of the sweep. An element whose switch steers nothing therefore gets no current. At slow (run M1 without mismatch) the conductances are 12 to 13 nS an element, which moves the settled output at full scale by less than 0.01 LSB.

The switching instants and edges come from a transient of one driver and switch slice, benches/timing_slice.spice, run by the same testbench through the run's own models and netlist, so with fogs_driver in the bench's cell list. It holds fogs_driver with the wire loads of fogs_core on its gate lines, and five instances of fogs_switch fed with ideal current sources of this run's element currents. T1 and every other unary gate pair sit on the first switch, and B0 to B3 each on a switch of their own, so that each timed element is alone on its IOUTP. Each output has 75 ohm and 2 pF with the 150 fF output wire of fogs_core, and the current into IOUTP is sensed at the switch. CLK and the data come through 50 ohm with 0.1 ns edges. Every latch starts from an operating point that holds it in the state of its input, and the first two falls clock it. The data of T1 and B0 to B3 then rise and fall 0.5 ns after a CLK rise, so that the third fall latches them on and the fourth off. The delay is CLK at 50 % of DVDD at the driver's pin to the instant at which GP and GN of the element are equal, and the edge is the 10 to 90 % time of its IOUTP current, each the mean of the two edges. T2 to T15 take the delay and edge of T1. The testbench fails when a timed gate pair is not within 10 % of its rails 0.1 ns before or 1.5 ns after a timed fall, or when an element with a current moves its output by less than half of it. An element that carries no differential current is fed its nominal current in the slice, its delay is measured, and it takes the mean edge of the others, which the model never uses because its current is zero.

The transient runs 17.2 ns with a largest step of 20 ps. The slice of run M1 without mismatch (see Results) was run again by hand with a largest step of 5 ps (``ngspice -b timing_slice.sp`` in a copy of its run folder, with the step edited). Its delays came out 0.6 to 0.9 ps earlier, the binary offsets within 0.4 ps and the edges within 0.9 ps of the 20 ps run, for 58 s of CPU time against 18 s.

The testbench writes model_parameters.txt into its run folder, runs the model in Icarus on the 256-code ramp and prints ``model_inl_error_lsb``, the largest code-by-code difference between the INL of the model's settled currents and the INL of the transistors' sweep, each against its own endpoint line in its own LSB. It also prints the timing that it found:

=================  =========================================================================
Figure             Meaning
=================  =========================================================================
unary_delay_ps     delay of T1
binary_offset_ps   largest distance of a binary delay from that of T1
unary_edge_ps      edge of T1
binary_edge_ps     largest binary edge
=================  =========================================================================

A failed simulation, a model that stops or reports an error, an unreadable output and a missing figure all end the testbench with a non-zero exit.

SFDR
----

At the slow corner the testbench also runs the model on a sine of 205 cycles in 4096 samples at 200 MS/s (10.01 MHz), with codes floor(127.5 (1 + sin) + 0.5) over the full scale. Two lead-in codes, the last two of the record, come first, so that the record is periodic. Each period is divided into 16 bins from the CLK fall. At every bin boundary the testbench reads the charge that has flowed into each load, which the model gives in closed form, and the average differential current of a bin is the difference of charges over the bin width. No bin is sampled, so a switching instant that moves by a picosecond moves the average by exactly its share of charge (Design review of the architecture, R8). The 65536 averages go through one FFT without a window. ``model_sfdr_dbc`` is the carrier (bin 205) against the largest other bin from the first above DC up to 100 MHz (bin 2048).

Results
-------

Runs M1 to M4 were made before the switch wells moved to DVDD and the switches were widened (corner crossings document, Switch saturation). The CI run of commit 9c0f4a2 on the present switches gave model_inl_error_lsb 3.5e-6, 5.3e-6 and 3.4e-6 LSB at typical, slow and fast without mismatch (6.1e-6 LSB worst of 8 seeds), model_sfdr_dbc 68.01 dBc at slow without mismatch and 67.97 dBc worst of 8 seeds, and T1 delays of 159, 241 and 109 ps with edges of 101, 118 and 90 ps. The planted fault gave 37.89 dBc there, worst of 8 seeds. Every figure below comes from the model with parameters made by the linearity testbench on the extracted array (build/layout/fogs_array.gds, capacitance only) with the schematics of fogs_bias, fogs_switch and fogs_driver, gradient applied. The commands ran from the project root with ``--out`` in a folder of their own.

===  ===================================================================================================
Run  Command
===  ===================================================================================================
M1   ``signoff sim signoff/fogs.toml linearity --corner slow --samples 2 -j 2``
M2   ``signoff sim signoff/fogs.toml linearity --corner typical --samples 0 -j 1``
M3   ``signoff sim signoff/fogs.toml linearity --corner fast --samples 0 -j 1``
M4   ``signoff sim signoff/fogs.toml linearity --corner slow --samples 0 -j 1``, in a copy of the tree
     with ``patch -p1 < tests/faults/switch_lsb_drained.patch`` applied
===  ===================================================================================================

===  =======  ====  =========  =====================  ==========  =============  ==================  ============  ================
Run  Corner   Seed  INL (LSB)  Model INL error (LSB)  SFDR (dBc)  T1 delay (ps)  Binary offset (ps)  T1 edge (ps)  Binary edge (ps)
===  =======  ====  =========  =====================  ==========  =============  ==================  ============  ================
M1   slow     none  0.0403     7.7e-6                 68.01       232.4          6.3                 111.2         138.0
M1   slow     1     0.0614     8.2e-6                 68.04       232.5          6.2                 113.1         140.7
M1   slow     2     0.0918     7.8e-6                 68.00       231.8          12.3                111.8         142.0
M2   typical  none  0.0496     5.5e-6                             153.4          3.1                 75.9          81.3
M3   fast     none  0.0582     5.7e-6                             105.3          4.2                 70.2          78.7
M4   slow     none  8.0        8.3e-6                 37.9        232.5          6.4                 109.9         137.8
===  =======  ====  =========  =====================  ==========  =============  ==================  ============  ================

The columns are the printed figures inl_lsb (of the transistors), model_inl_error_lsb, model_sfdr_dbc, unary_delay_ps, binary_offset_ps, unary_edge_ps and binary_edge_ps of the linearity testbench. The sine runs at slow only. The unary delays lie within 2 ps of those in the fogs_driver document, although the slice toggles five elements and that testbench all 19. With mismatch the binary offset reached 12.3 ps on seed 2, against the 5.3 ps that the fogs_driver document gives without mismatch, and the SFDR did not move.

The SFDR of 68 dBc is that of an ideal 8-bit converter at this frequency, which the model also gives for the ideal file tests/cases/model_ideal.txt (68.0 dBc in tests/test_model.py). The model INL agrees with the transistors' to about 1e-5 LSB, because the element currents are measured on the same instance as the sweep, and alone they agree with the same states of the sweep to 2e-8 of themselves (element_check).

The SFDR limit of 50 dBc is met at slow without mismatch and on both seeds, and so is the stretch value of 56 dBc. The model INL agrees with the transistors' within 0.15 LSB at every corner that was run. The row model_inl also asks for 8 mismatch seeds at typical and fast, and sfdr for 8 at slow, which only a full ``signoff run`` makes.

The planted fault switch_lsb_drained (Design review of the architecture, D2) drains the IOUTN switch of the 8 LSB pair onto IOUTP, so B3 never steers. Run M4 gives it no current, and the model falls to 37.9 dBc, below the 50 dBc of the sfdr row. The testbench still ends normally there, with the transistors' INL at 8.0 LSB.

CPU time
--------

The model adds the timing slice to every run of the linearity testbench, the ramp in Icarus to every run, and the sine to the runs at slow. Each figure below is the CPU time at slow of ``python3 benches/linearity.py`` under ``/usr/bin/time``, run by hand with the environment of signoff in a run folder that signoff had prepared (header and netlist of runs M1 and of the same command before the model). The runs before and after the model ran side by side, so they saw the same load on the machine.

==========================================  =============  ==========
Part                                        No mismatch    Seed 1
==========================================  =============  ==========
testbench without the model                 119 s          102 s
testbench with the model                    150 s          133 s
timing slice alone (ngspice)                18 s
ramp in Icarus                              1.5 s
sine in Icarus                              11 s
==========================================  =============  ==========

The slice and the ramp come to about 20 s a run at every corner, and the sine to 11 s at slow.

Tests
-----

tests/test_model.py runs the model in Icarus against known answers: an ideal file gives zero INL, T8 1 % high gives 0.16 x 127 / 255.16 = 0.0796 LSB at code 128 and its negative at 127, the settled currents with a conductance follow the closed form, a ramp and a step into a conductance give their analytical bin averages, the bins equal those of the instantaneous-step model in fogs/linearity.py when the edges are zero, B3 10 ps late changes only the first bin of each of its changes by 2 I 10 ps of charge, the ideal file gives 68.0 dBc, and B3 without current falls below 50 dBc. A missing, short, misnamed or garbled parameter file and a garbled model output are refused. tests/test_linearity_bench.py checks the parameters of one committed draw against its own sweep and of two draws against each other, the timing of synthetic slice waveforms, and the case of an element that steers nothing.
