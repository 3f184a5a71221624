Real-number model
=================

model/fogs_dac.sv is a real-number SystemVerilog model of the macrocell for Icarus Verilog (``iverilog -g2012``). The module fogs_dac puts the encoder's own RTL (rtl/fogs_encoder.sv) in front of fogs_dac_core, which holds the 19 elements of the analog part and the two loads. Every element has its own current, output conductance, switching instant, edge and glitch charge, read at time 0 from a parameter file, so the same model serves every corner and mismatch sample. The linearity testbench makes that file from its own transistor runs and compares the model with them, statically at every run and in time in its runs without mismatch.

The encoder instantiates the kit's clock-gating cell, so the model is compiled with the kit's cell models as libraries (``-l`` with sg13g2_stdcell.v and sg13g2_udp.v under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog). fogs/model.py adds them and fails when PDK_ROOT is not set.

Ports
-----

=============  =========  ================================================================
Port           Direction  Function
=============  =========  ================================================================
CLK            input      sample clock, the elements latch on its fall
RST_N          input      fogs_dac only, asynchronous reset of the encoder, code 0 while low
PD             input      power-down, active high
FORMAT         input      fogs_dac only, straight binary when low, two's complement when high
D[7:0]         input      fogs_dac only, code, registered on the CLK rise
T[15:1]        input      fogs_dac_core only, thermometer bits
B[3:0]         input      fogs_dac_core only, binary bits
IOUTP, IOUTN   real out   current into each load (A)
VOUTP, VOUTN   real out   voltage across each load (V)
=============  =========  ================================================================

Both modules take the real parameter REFRESH_PS (10 ps unless set). The outputs are updated at every breakpoint of the waveform and every REFRESH_PS in between, or at the breakpoints only when it is 0. The latency is that of the macrocell: a code registered on a CLK rise is latched by the elements at the next fall and switches after it. A reset reaches the outputs at the next fall. Only a fall from 1 to 0 latches, and an element whose input is unknown at a fall keeps its state and is reported with ``$error``. At time 0 every element is on IOUTN and both loads are settled. FORMAT acts in the encoder alone.

Power-down
----------

PD acts at once in the model. While PD is high every element current and conductance is zero, so IOUTP and IOUTN are zero from the instant PD rises and each load discharges through its 75 ohm. When PD falls the currents and conductances return at once, with the elements in the states that they held. fogs_dac_core takes PD into a latch that is open while CLK is low, as the clock gate of fogs_driver does, so no fall latches in power-down and the first fall after PD has fallen does. The encoder is cleared in power-down, so that fall latches code 0 and the next one the code at D.

The transistors take up to the 1 us of the wake_up row to wake, because the bias must recharge the array's gates. The model has no such delay, so it serves for the logic of power-down and not for the wake-up time. An unknown PD is reported with ``$error`` and taken as low.

Equations
---------

Element k (T1 to T15, then B0 to B3) carries the current I_k into whichever output it is steered to and has the output conductance G_k towards that output. Its share w_k of the current on IOUTP moves linearly from the old side to the new one over 1.25 e_k, centred on t_f + t_k, where t_f is the CLK fall, t_k the switching instant and e_k the 10 to 90 % edge of the parameter file. Its conductance moves to the new side at t_f + t_k. With u_k = 1 while the conductance is on IOUTP, the currents into the loads are::

    I_P = sum(w_k I_k) - sum(u_k G_k) V_P
    I_N = sum((1 - w_k) I_k) - sum((1 - u_k) G_k) V_N

and each load obeys::

    C dV_P/dt = I_P - V_P / R

and likewise for V_N, with R = 75 ohm and C = 2.15 pF, the 2 pF of the testbenches and the 150 fF output wire of fogs_core. At t_f + t_k an element that switches to IOUTP also puts the charge q_k / 2 into the IOUTP load and takes q_k / 2 from the IOUTN load, where q_k is its glitch charge, and an element that switches to IOUTN does the opposite. The differential output thus receives q_k at every switching of the element, with the sign of its direction.

Between two breakpoints (the start and end of a ramp, a switching instant) the source current is linear in time and the conductance constant, so the model solves the load in closed form and also integrates the charge delivered into each load. A glitch charge steps the voltage by q_k / (2 C). Voltages and charges are therefore exact at any instant, and the average of the output over any interval is exact. Event times are kept on the 1 fs grid of the timescale.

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
delay_s         s     CLK fall at the pin to the 50 % point of the element's output current
edge_s          s     10 to 90 % edge of the element's output current
glitch_c        C     differential charge beyond the ideal step when the element switches to
                      IOUTP
==============  ====  ===================================================================

An ideal file gives every unary element 16 x 4 mA / 255, the binary ones 8, 4, 2 and 1 times 4 mA / 255, no conductance, any common delay and edge, and no glitch charge. The model ends the run with ``$fatal`` (a non-zero exit of vvp) when the plusarg is missing, the file cannot be opened, a line does not hold a name and five numbers, a name is out of order, the count is not 19, a value is not finite, a delay or edge is negative, or a delay is below 0.625 of its edge, because the ramp would then start before the fall that latches it. A file of the earlier format without glitch_c is refused. tests/cases/model_ideal.txt is an ideal file with a 200 ps delay and a 100 ps edge. fogs/model.py writes and reads the same format with the same rules.

Parameters from the linearity testbench
---------------------------------------

The linearity testbench (benches/linearity.py, bench linearity of signoff/fogs.toml) makes the parameters in every run, so at every corner and on every mismatch sample, from the same extracted array, bias and switches as the sweep that gives the transistors' INL (Design review of the architecture, R2).

The currents and conductances come from the DC session of the run, one DC sweep of a step index whose points are every state of the session in turn, so that each point starts from the last solution and the run starts from scratch only once. Each element is measured alone with IOUTP at two load offsets, 0 and 0.3 V, first running down from every element off to T1 and then back up at 0.3 V, followed by the 256 codes and the row-column order. G_k is the drop of its IOUTP current over the rise of the IOUTP voltage between the two, so it includes whatever the other, idle switches add at that node. I_k is the solution of 19 linear equations in which the settled model reproduces each element's measured differential step from code 0 of the sweep. An element whose switch steers nothing therefore gets no current.

Timing slice
~~~~~~~~~~~~

The switching instants, edges and glitch charges come from one transient of benches/timing_slice.spice, run by the same testbench through the run's own models and netlist, so with fogs_driver in the bench's cell list. The slice holds fogs_driver with the 10 fF gate-line loads of fogs_core and 19 instances of fogs_switch, one for each element. In the instance of element k only the gate pair of k is driven, and the other 18 pairs hold their currents on OUTN, so every element is alone on its own outputs while its output node still carries the drains of all 19 pairs. Every line of every instance is fed by an ideal source of this run's element current and loaded with the element's wiring capacitance.

The wiring capacitance of an element is the sum of every capacitor on its IU or IB net inside the fogs_array subcircuit of $SIGNOFF_NETLIST, which signoff's capacitance-only extraction writes, coupling to other nets included. The testbench fails when a line has no capacitor, so it runs on the extracted array only, or when a capacitor line cannot be read. On the present drawn array the lines carry 146 to 149 fF (T1 to T15) and 82 to 128 fF (B0 to B3).

The current of each output is sensed at the switch, ahead of the 150 fF output wire of fogs_core, 75 ohm and 2 pF, so it is the current that the model puts into its 2.15 pF load. CLK and all 19 inputs come through 50 ohm with 0.1 ns edges. Every latch starts from an operating point that holds it in the state of its input, and the first two falls clock it. All 19 inputs then rise and fall 0.5 ns after a CLK rise, so that the third fall latches every element on and the fourth off. From the differential current of each element the testbench takes, for both edges:

=================  ================================================================================
Figure             Definition
=================  ================================================================================
instant            CLK fall at 50 % of DVDD at the driver's pin to the last crossing of the middle
                   between the levels before and after, each level the mean over 0.3 ns (before the
                   fall and ending 1.5 ns after it)
edge               10 to 90 % time of the same step
glitch charge      integral over 1.5 ns from the fall of the current less an ideal step at the
                   instant, positive into the side that the element switches to
=================  ================================================================================

Each parameter is the mean of the two edges. Because the step is taken at the instant, a late element moves its instant and not its charge. The testbench fails when a gate pair is not within 10 % of its rails 0.1 ns before or 1.5 ns after a timed fall, or when an element with a current moves its differential output by less than its current. An element that carries no differential current is fed its nominal current, takes the crossing of its gate pair as its instant and the mean edge of the others, and its charge is the integral of its current against no step.

The unary glitch charge is about -6.4 fC at slow. It is the charge that the differential step of one element (38 mV) draws into the drains of the 19 switch pairs on its output node, with the gate feedthrough. A slice with the element's own pair alone, tried by hand, gave +0.8 fC, so the idle pairs must stay in the slice, which is what makes it cost 37 s rather than 14 s.

The transient runs 17.2 ns with a largest step of 200 ps, because the truncation error sets the step through every edge. A slice deck of the testbench at slow with a largest step of 20 ps, run by hand again with 50 ps (``ngspice -b timing_slice.sp`` in a copy of its run folder, with the step edited and SPICE_USERINIT_DIR set to the run's spice folder), moved the instants by 0.03 ps, the edges by 0.8 ps and the glitch charges by 1.1 % at most, for 37 s of CPU time instead of 41 s. The slice deck of a fast run without mismatch, run by hand with 50, 100, 200 and 400 ps, gave instants within 0.12 ps, edges within 0.25 ps and glitch charges within 0.08 fC of the 50 ps run for 32, 29 and 29 s of CPU time against 37 s.

Figures of the slice
~~~~~~~~~~~~~~~~~~~~

The testbench writes the parameters of every element to timing.csv in its run folder and prints:

========================  ==================================================================
Figure                    Meaning
========================  ==================================================================
unary_delay_ps            mean instant of T1 to T15
unary_spread_ps           largest less smallest instant of T1 to T15
binary_offset_ps          largest distance of a binary instant from the unary mean
unary_edge_ps             mean edge of T1 to T15
binary_edge_ps            largest binary edge
unary_glitch_fc           mean glitch charge of T1 to T15
line_capacitance_min_ff   smallest element-line capacitance
line_capacitance_max_ff   largest element-line capacitance
========================  ==================================================================

The testbench then writes model_parameters.txt into its run folder, runs the model in Icarus on the 256-code ramp and prints ``model_inl_error_lsb``, the largest code-by-code difference between the INL of the model's settled currents and the INL of the transistors' sweep, each against its own endpoint line in its own LSB.

Model against the transistors in time
-------------------------------------

In its runs without mismatch (SIGNOFF_SEED empty) the linearity testbench also simulates fogs_core at transistor level, from the session's own netlist with the gradient applied and PD tied low. T1 to T15 and B0 to B3 come from the testbench through 50 ohm, as does CLK with 0.1 ns edges, and each output has 75 ohm and 2 pF. The codes are 0, 0, 255, 0, 127, 128 and 127, one a period, each latched at the fall of its period, with T and B moving 1 ns after the CLK rise before it. The transient runs 37.6 ns with a largest step of 20 ps and fails when a gate pair is not within 10 % of its rails 0.5 ns before each measured fall or before the end. The model then runs on the same codes, and its differential load voltage is read every 1 ps.

Both waveforms are measured by the same functions (fogs/model.py) on the differential load voltage, from each one's own CLK falls:

=========  ===========================================================================================
Figure     Definition
=========  ===========================================================================================
settling   from the fall that latches 255 (up) or 0 (down) to the instant at which the output enters
           0.5 LSB of its final value for good, the final value the mean over the 0.5 ns before the
           next fall and the LSB the settled span over 255, as step.settling_ns
glitch     net area of the output against an ideal step at its last 50 % crossing, from the fall that
           latches 128 (up) or 127 (down) to the next fall, with the levels the means over the 0.5 ns
           before each fall, as glitch.area_pvs
=========  ===========================================================================================

The testbench fails when the full-scale step of either waveform is off 600 mV by more than 10 %. It prints settling_up_ns, settling_down_ns, glitch_up_pvs and glitch_down_pvs of the transistors, the same with the prefix model\_, and the two figures of the rows:

==============  ==================================  ========
Row             Figure                              Limit
==============  ==================================  ========
model_settling  linearity.model_settling_error_pct  10 %
model_glitch    linearity.model_glitch_error_pvs    0.1 pV*s
==============  ==================================  ========

model_settling_error_pct is the larger over both directions of 100 x abs(model - transistors) / transistors of the settling, and model_glitch_error_pvs the larger over both directions of abs(model - transistors) of the glitch area. Both rows hold at every corner and have no mismatch samples. The glitch area of the ideal model is not zero, because a first-order step against an ideal step at its 50 % crossing has the area tau (ln 2 - 1) times the step, -0.11 pV*s for one LSB at 161 ps.

SFDR and excess spur
--------------------

At the slow corner the testbench also runs the model on a sine of 205 cycles in 4096 samples at 200 MS/s (10.01 MHz), with codes floor(127.5 (1 + sin) + 0.5) over the full scale. Two lead-in codes, the last two of the record, come first, so that the record is periodic, and two periods of code 0 before them clock the encoder's registers. Each period is divided into 16 bins from the CLK fall. At every bin boundary the testbench reads the charge that has flowed into each load, which the model gives in closed form, and the average differential current of a bin is the difference of charges over the bin width. No bin is sampled, so a switching instant that moves by a picosecond moves the average by exactly its share of charge (Design review of the architecture, R8). The 65536 averages go through one FFT without a window. ``model_sfdr_dbc`` is the carrier (bin 205) against the largest other bin from the first above DC up to 100 MHz (bin 2048).

model_sfdr_dbc is set by quantisation (68.0 dBc for an ideal 8-bit record held over 16 bins), so the testbench also prints ``model_excess_dbc``. The ideal quantised record is the least-squares line of the model's settled currents against the codes, held over all 16 bins of each period. The model's bins less that record go through the same FFT, and model_excess_dbc is their largest bin up to 100 MHz, outside the carrier's bin, against the model's carrier. A gain error and any timing common to every element stay in the carrier's bin, so the figure shows mismatch, gradient and the elements' differences in timing and glitch charge.

Spectrum through the whole circuit
----------------------------------

``make spectrum``, run by hand and never in CI, compares the model's spectrum with one of the whole circuit at the typical corner. It runs the linearity testbench at typical without mismatch for the model parameters (``signoff sim signoff/fogs.toml linearity --corner typical --samples 0``), then benches/spectrum.sp through ``signoff sim benches/spectrum.toml spectrum --corner typical``, and finally ``python3 benches/spectrum.py compare``, which runs the model on the same record and draws doc/plots/model_spectrum.png. benches/spectrum.toml includes signoff/fogs.toml and adds only the spectrum bench, so the corner, models and netlists are those of signoff and the configurations of CI do not see it. The plot is committed, because ``make datasheet`` runs in CI where the spectrum does not.

benches/spectrum.sp simulates fogs_dac through benches/harness_dac.spice with the encoder's RTL in d_cosim, as the function testbench does, with xtrtol set to 7 and the transient alone in its session (Encoder co-simulation). The record is a sine of 13 cycles in 256 samples (10.16 MHz) from linearity.sine_codes, preceded by two periods of code 0 under reset and by its last two codes, so 260 periods in all. Its stimulus is benches/spectrum_stimulus.spice, written by ``python3 benches/spectrum.py stimulus`` with the timing of the encoder testbenches (D moves 1.5 ns before the rise that registers it, RST_N is released at 3.5 ns, PD and FORMAT stay low). The largest step is 50 ps. The deck checks the encoder outputs at every latching edge and the gate pairs 0.5 ns before every fall, as the function testbench does. Its post script reads the differential current into the loads, averages it over 16 bins of every record period from the measured CLK falls at the pin, fails when the settled span is off 8 mA by more than 10 %, and prints ``circuit_sfdr_dbc``. The model's figure is computed from its own bins in the same way.

Results
-------

Every figure below comes from the linearity testbench on the extracted array (build/layout/fogs_array.gds, capacitance only) with the schematics of fogs_bias, fogs_switch and fogs_driver, gradient applied, without mismatch. The commands ran from the project root with ``--out`` in a folder of their own.

===  ============================================================================
Run  Command
===  ============================================================================
L1   ``signoff sim signoff/fogs.toml linearity --corner slow --samples 0``
L2   ``signoff sim signoff/fogs.toml linearity --corner typical --samples 0``
L3   ``signoff sim signoff/fogs.toml linearity --corner fast --samples 0``
L4   ``signoff sim signoff/fogs.toml linearity --corner slow --samples 2``
===  ============================================================================

============================  ========  ========  ========
Figure                        L1 slow   L2 typ.   L3 fast
============================  ========  ========  ========
unary_delay_ps                249.7     167.2     117.7
unary_spread_ps               0.017     0.028     0.048
binary_offset_ps              2.99      4.36      3.81
unary_edge_ps                 79.3      42.2      43.2
binary_edge_ps                132.4     128.8     104.6
unary_glitch_fc               -6.41     -7.05     -9.51
settling_up_ns                1.285     1.214     1.171
model_settling_up_ns          1.270     1.186     1.141
settling_down_ns              1.287     1.215     1.171
model_settling_down_ns        1.270     1.186     1.141
glitch_up_pvs                 -0.130    -0.141    -0.125
model_glitch_up_pvs           -0.187    -0.192    -0.177
glitch_down_pvs               0.248     0.251     0.231
model_glitch_down_pvs         0.187     0.192     0.177
model_settling_error_pct      1.36      2.37      2.52
model_glitch_error_pvs        0.061     0.059     0.054
model_inl_error_lsb           5.3e-6    1.2e-3    3.4e-6
model_sfdr_dbc                68.01
model_excess_dbc              -85.1
============================  ========  ========  ========

Run L4 gave, on seeds 1 and 2, model_excess_dbc -78.1 and -75.3 dBc, model_sfdr_dbc 67.99 and 68.00 dBc and binary_offset_ps 5.8 and 2.9 ps, with its run without mismatch equal to L1. Mismatch lifts the excess spur by 7 to 10 dB over the gradient alone, while the SFDR stays at the quantisation floor.

Both rows were met at the first attempt at every corner. The model settles 15 to 30 ps early in both directions, about the time that the drains of the 19 switch pairs (about 190 fF on each output, from the glitch charge above) add to the 161 ps of the load, because the model throws their charge at the switching instant instead of spreading it over the settling. The transistors' glitch is asymmetric (-0.13 and +0.25 pV*s at slow) while the model's is symmetric by construction, because each element has one glitch charge, the mean of its two edges. The model's area lies between the two, 0.06 pV*s from each.

The transistors' settling of run L1 is 28 ps longer than the 1.257 ns of the step testbench, which steps with a largest step of 50 ps. Run again by hand with 50 ps, the transient of run L1 gave 1.256 and 1.258 ns and model_settling_error_pct 1.04 % for 58 s of CPU time against 80 s, so the 20 ps step stays.

In run L2 the conductances at typical came out at -7.5 nS an element (T1 -4.0 nS), against +19 nS at slow, and model_inl_error_lsb rose to 1.2e-3 LSB, because operating points and sweep points of the DC session fell back to gmin stepping and to a transient operating point with the bias's new power-down logic. The session now starts every analysis with every element on IOUTN and the bias carries a few nA through the gate of its reference cut (Design failures), and no point of the three corners falls back any more.

``make spectrum``
~~~~~~~~~~~~~~~~~

``make spectrum`` was run on the reworked bias, spice/ as in commit be94240 (VBC clamp and stacked protection, Power-down in the fogs_bias document), with the model parameters of its own linearity run at typical without mismatch. The transistors are those of CI (extracted array, schematic bias, switches, drivers and buffers), with the encoder's RTL in d_cosim and IREF sunk by an NMOS mirror. Its comparison step stopped at the plot on a python without matplotlib, and was run again alone with ``python3 benches/spectrum.py compare`` and the same arguments in a virtual environment that has it.

=========================  ===========  ======
Figure                     Transistors  Model
=========================  ===========  ======
SFDR (dBc)                 61.29        60.91
=========================  ===========  ======

The two SFDR figures lie 0.38 dB apart, within the 3 dB expected, and equal those of the run before the bias rework to the printed digits. Both are set by the quantisation of the 256-sample record, whose spurs near -61 dBc stand at the same bins in both spectra (doc/plots/model_spectrum.png), and the model's bins less the transistors' have their largest spur at -77.1 dBc. The deck has no encoder or gate-pair fault (encoder_faults 0, gate_faults 0) and a span of 7.996 mA. The spectrum bench took 3544 s in its run folder for 260 periods, with the closing CI run of the same commit on the machine beside it, the linearity run 214 s and the comparison 4 s of CPU time. The run before the bias rework took 2167 s of CPU time on a quieter machine.

A short record of 16 samples and one cycle (``python3 benches/spectrum.py stimulus --samples 16 --cycles 1``) had been run first the same way and gave 54.45 and 55.15 dBc, for 174 s of CPU time. The committed stimulus is the full record.

CPU time
--------

Each figure is the user CPU time of ``/usr/bin/time`` around the command of its run, with the stages taken from the times of the files in the run folder. Runs L2 and L3 ran beside the spectrum run and other work on the machine.

==========================================  ========  ========  ========
Part                                        L1 slow   L2 typ.   L3 fast
==========================================  ========  ========  ========
whole testbench                             166 s     330 s     327 s
DC session (elements, sweeps, probe)        52 s      214 s     212 s
timing slice (ngspice, wall)                26 s      32 s      24 s
transient of fogs_core (ngspice, wall)      68 s      76 s      84 s
sine in Icarus (slow only)                  11 s
==========================================  ========  ========  ========

The slice alone, run by hand at slow, took 37 s of CPU time with its 50 ps step. A run with mismatch (run L4, seeds 1 and 2, two at a time) took about 82 s of CPU time at slow, of which 37 s in the DC session, 30 s in the slice and 14 s in the sine (wall times of its stages), against the 133 s that a run with mismatch took before the solo sweeps and the 19-element slice. The transient of fogs_core and the model's waveform run only without mismatch, three times in CI. The DC session at typical and fast took four times as long as at slow in these runs, with gmin and source stepping failing in its sweeps. That was mended in the bias and in the order of the session's analyses (Design failures), and the CPU time of the whole testbench after the change is in the README, Run time.

Tests
-----

tests/test_model.py runs the model in Icarus against known answers: an ideal file gives zero INL, T8 1 % high gives 0.16 x 127 / 255.16 = 0.0796 LSB at code 128 and its negative at 127, the settled currents with a conductance follow the closed form, a ramp and a step into a conductance give their analytical bin averages, the bins equal those of the instantaneous-step model in fogs/linearity.py when the edges are zero, B3 10 ps late changes only the first bin of each of its changes by 2 I 10 ps of charge, a glitch charge of B3 changes only the same bins by its charge and steps the load voltage by q / C, a step into the load follows its time constant, the ideal file gives 68.0 dBc, and B3 without current falls below 50 dBc. It holds power-down to its known answers, the settling and glitch area of a first-order step with a known triangle added, the worst direction in either order, the excess spur of an ideal record (none) and of a known added tone (its level), and the refusal of a missing, short, misnamed or garbled parameter file, of a file without glitch charges, of a garbled model output and of missing or garbled transient figures.

tests/test_linearity_bench.py checks the parameters of one committed draw against its own sweep and of two draws against each other, the instants, edges and glitch charges of a synthetic 19-element slice, a late element, the case of an element that steers nothing, the slice deck and template, the line capacitance of a netlist (a net without a capacitor and an unreadable capacitor fail), the deck of the fogs_core transient, and the transient figures of synthetic first-order waveforms with their gate-pair and span checks. tests/test_spectrum.py checks the committed stimulus, the bins of a held record, the span check, a garbled waveform and the comparison on a model record.
