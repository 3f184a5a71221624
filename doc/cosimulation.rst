Encoder co-simulation
=====================

The function, step and powerdown testbenches simulate the top cell fogs_dac, in which the thermometer encoder acts. The encoder's RTL (rtl/fogs_encoder.sv) runs in Icarus Verilog inside ngspice through the XSPICE model d_cosim, and its 19 outputs reach the flip-flops of fogs_driver through kit standard cells at transistor level. The rest of the circuit is fogs_core, as in every other clocked testbench. fogs_dac is the subcircuit in spice/fogs_dac.spice. The testbenches include it through benches/harness_dac.spice, and it is never listed as a cell.

Top cell
--------

========================  =========  ===============================================================
Pin                       Direction  Function
========================  =========  ===============================================================
AVDD                      supply     3.0 to 3.6 V, sources and bias
DVDD                      supply     1.08 to 1.32 V, flip-flops, drivers, encoder and its buffers
VSS                       ground     0 V
IREF                      input      50 uA drawn out of the pin
CLK                       input      sample clock, to the encoder and to fogs_core
RST_N                     input      asynchronous reset of the encoder, code 0 while low
PD                        input      power-down, active high, to the encoder and to fogs_core, taken
                                     and released while CLK is low
FORMAT                    input      static, low for straight binary, high for two's complement
D0 to D7                  input      input code, D7 the most significant bit
IOUTP, IOUTN              output     current outputs
========================  =========  ===============================================================

The subcircuit's pin order is AVDD DVDD VSS IREF CLK RST_N PD FORMAT D0 to D7 IOUTP IOUTN. PD reaches both the encoder, through the co-simulation, and fogs_core, whose port PD follows CLK.

Interface between the encoder and the transistors
-------------------------------------------------

Every input pin (D7..D0, RST_N, PD, FORMAT and CLK) enters the digital domain through an adc_bridge, and every output (T15..T1, B3..B0) leaves it through a dac_bridge and a kit buffer. The bridges are referenced to the deck's ground, so VSS must be node 0 of the testbench.

============  ====================================================  ===============================================================
Element       Settings                                              Reason
============  ====================================================  ===============================================================
adc_bridge    in_low = in_high = DVDD/2, rise and fall delay 1 ps   one threshold that follows DVDD at every corner (0.54, 0.6 and
                                                                    0.66 V), and no delay where the XSPICE default is 1 ns
d_cosim       simulation="ivlng", one input vector (D7..D0, RST_N,  Icarus maps a vector most significant bit first, and one
              PD, FORMAT, CLK), one output vector (T15..T1,         vector each way keeps the order fixed; 1 ps is the model's
              B3..B0), delay 1 ps                                   least output delay, where the default is 1 ns
dac_bridge    out_low 0, out_high DVDD, out_undef DVDD/2, rise and  a linear ramp of 0.1 ns spends 60 ps between 20 and 80 %, a
              fall 0.1 ns                                           little slower than the 47 to 51 ps that the kit's Liberty gives
                                                                    for sg13g2_a21o_1 into 4 fF at the slow corner; an unknown
                                                                    output sits at DVDD/2, where the encoder check finds it
buffer        sg13g2_buf_1 at transistor level on DVDD and VSS      the output buffer that the flow places (the chain of every
                                                                    output in the routed netlist is its sg13g2_a21o_1 and one
                                                                    sg13g2_buf_1), so each flip-flop input sees that cell's edge
                                                                    and drive
wire load     cparasitic of 10 fF on each of T1..T15 and B0..B3     the route from the encoder to fogs_driver, estimated as for a
                                                                    gate line
============  ====================================================  ===============================================================

The d_cosim instance runs build/cosim/fogs_encoder.vvp, which ``make cosim`` compiles with ``iverilog -g2012`` from rtl/fogs_encoder.sv and the wrapper benches/cosim/fogs_encoder_cosim.sv. The wrapper maps the two vectors onto the encoder's ports (pins[11:4] D, pins[3] RST_N, pins[2] PD, pins[1] FORMAT, pins[0] CLK). ``make cosim`` takes sg13g2_lgcp_1 from the kit's Verilog models (sg13g2_stdcell.v and sg13g2_udp.v), as the encoder testbench does. The model names the file as $ROOT/build/cosim/fogs_encoder.vvp, and signoff copies it into each run's folder. ``make function``, ``make bench`` and ``make test`` build it first. Without the file signoff refuses the run ("sim_args: there is no file") and the testbench's rows are not measured. ngspice alone reports "Unable to open input file" and then hangs, so a hand-run deck needs the file too.

signoff supplies sg13g2_buf_1 from the kit's sg13g2_stdcell.spice, so the run reports it among the schematics. Earlier runs used sg13g2_buf_2, one size above the cell that the flow places (Design review, Review of the third release and of the plan for modes and drawn blocks, M5), and the first two tables under Results come from them.

Icarus runs once in an ngspice session, so the testbenches run the transient alone and no separate ``op`` before it. A second analysis reports "This VVP simulation has already run and can not be reused" and runs without the encoder, with every output at 0. The transient's own operating point goes through the same steps as ``op`` and stops the run when it fails.

The transient needs a largest step (50 ps in step, 200 ps in function, 0.5 ns in powerdown), because d_cosim cannot take ngspice back in time. Without one ngspice stops at the first full-scale step with "time reversal in Icarus Shim VPI" and then hangs.

Any XSPICE device makes ngspice lower its truncation-error tolerance (trtol) from 7 to 1 for the whole circuit. Both testbenches set ``xtrtol`` to 7, the value that the other testbenches run with. With trtol at 1 the step testbench took 142 s of CPU at the slow corner instead of 98 s, and the function testbench 540 s instead of 354 s. Settling then came out 20 ps longer (1.257 against 1.237 ns) and function.error_lsb the same (0.0075).

Stimulus timing
---------------

benches/stimulus.py writes the sources of both testbenches (benches/stimulus/function.spice and step.spice). Every pin is driven through 50 ohm with edges of 0.1 ns. The encoder registers D on the CLK rise and fogs_driver latches T and B on the following fall, so D is set half a period before the code must reach the flip-flops.

=====================  ==============================================================================
Signal                 Timing, period p from 5p to 5p + 5 ns
=====================  ==============================================================================
CLK                    rises at 5p ns, falls at 5p + 2.5 ns
D7..D0                 code of period p applied from 5p - 1.5 ns, 1 ns after the preceding fall; it
                       is registered at the rise at 5p and latched by fogs_driver at 5p + 2.5 ns
RST_N                  low from 0 to 3.5 ns, high from 3.6 ns to the end
PD                     low in function and step; where a testbench moves it, it moves with D, 1 ns
                       after a falling edge
FORMAT                 low
T15..T1, B3..B0        move 0.12 to 0.18 ns after the rise (encoder_edge_ps, through sg13g2_buf_2),
                       2.3 ns before the fall
=====================  ==============================================================================

The code of period p is therefore still latched at the falling edge of period p, as in the testbenches that drive fogs_core directly. The function testbench samples 0.5 ns before each falling edge, and the step testbench measures from the 4th and the 6th falling edge, with the same meaning as without the encoder. The reset holds the encoder's register at code 0 through the first falling edge, so period 0 latches code 0 whatever its code is, and no unknown level leaves the encoder. Both sequences start at code 0 and spend two periods in warm-up.

Testbenches with the encoder
----------------------------

function and step run on fogs_dac and print ``encoder: rtl/fogs_encoder.sv in Icarus through d_cosim``. The powerdown testbench runs on fogs_dac too. fullscale, glitch and power keep driving T and B of fogs_core directly through benches/harness.spice, because their rows do not ask for the encoder. The driver, linearity, startup and noise testbenches hold no encoder either.

Both testbenches check the encoder at the latching falling edge of every period, warm-up excluded. For each of the 19 elements the dac_bridge output and the flip-flop input must lie within 10 % of DVDD of the rail that the code asks for. Each miss counts once in encoder_faults, so an unknown level (DVDD/2 at the bridge) and a wrong code both count. The step testbench also prints encoder_edge_ps, the time from the CLK rise at the pin to T1 crossing DVDD/2 at the flip-flop input (the earlier of the step up and the step down), and early_lsb, the largest move of the output in LSB between the rise that registers a step and the fall that latches it.

The gate-pair check (benches/gate_pairs.spice) reads the pairs as xdut.gpK and xdut.gnK unless the testbench sets the paths gp_path and gn_path. In fogs_dac they sit one level lower, so both testbenches set them to xdut.xcore.gp and xdut.xcore.gn. The encoder check is benches/encoder_levels.spice, shared by both, and its count is the row function_encoder or step_encoder (0 at most).

Results
-------

Each column comes from one run of the command in its table, from the project's root, on the files committed with this page before the switch wells moved to DVDD, with ``--out`` to a folder of its own and timed with ``/usr/bin/time``. fogs_bias, fogs_switch, fogs_driver and sg13g2_buf_2 are simulated from their schematics, fogs_array from its extracted layout (capacitance only), and the encoder as zero-delay RTL in Icarus. No figure comes from the model.

=========================================================================  ======
Figure of ``signoff sim signoff/fogs.toml function --corner slow``         Slow
=========================================================================  ======
error_lsb (limit 0.5 LSB)                                                  0.0075
span_ma                                                                    8.012
encoder_faults                                                             0
gate_faults                                                                0
CPU of the run (s)                                                         354
=========================================================================  ======

=======================================================  ===========  ===========  ===========
Figure of ``signoff sim signoff/fogs.toml step``         Typical      Slow         Fast
=======================================================  ===========  ===========  ===========
settling_ns (limit 4 ns)                                 1.167        1.237        1.127
span_ma                                                  8.014        8.012        8.018
encoder_edge_ps                                          140.6        181.5        119.7
early_lsb                                                0.021        0.022        0.027
encoder_faults                                           0            0            0
gate_faults                                              0            0            0
CPU of the run (s)                                       100          98           93
=======================================================  ===========  ===========  ===========

The step runs were started with ``--corner typical``, ``--corner slow`` and ``--corner fast``. On the present switches the CI run of commit 9c0f4a2 gave function.error_lsb 0.0086, 0.0065 and 0.0113 LSB and settling 1.187, 1.257 and 1.147 ns at typical, slow and fast, with encoder_faults and gate_faults 0, encoder_edge_ps unchanged and early_lsb 0.023, 0.024 and 0.028 LSB. The settling times equal those of the step testbench that drives fogs_core directly (1.17, 1.24 and 1.13 ns), and function.error_lsb at the slow corner equals its 0.0075. The CPU times include the extraction of fogs_array. Before the encoder acted, one run at the slow corner took 371 s for function and 95 s for step.

The tables above were made with sg13g2_buf_2 as the output buffer and without PD and FORMAT. With sg13g2_buf_1, the two new pins and fogs_core with its PD port, one run of ``signoff sim signoff/fogs.toml step --corner typical`` on the working tree of this change gave the figures below, on the same kinds of netlist (fogs_bias, fogs_switch, fogs_driver and sg13g2_buf_1 from their schematics, fogs_array extracted). The function testbench and the slow and fast corners were not run with them.

=======================================================  ===========
Figure of ``signoff sim signoff/fogs.toml step``         Typical
=======================================================  ===========
settling_ns (limit 4 ns)                                 1.187
span_ma                                                  8.014
encoder_edge_ps                                          151.0
early_lsb                                                0.020
encoder_faults                                           0
gate_faults                                              0
CPU of the run (s)                                       66
=======================================================  ===========

The smaller buffer moves T1 10 ps later at the driver's input than sg13g2_buf_2 did (151.0 against 140.6 ps), and settling is that of the CI run of commit 9c0f4a2 at typical.

What the co-simulation does not show
------------------------------------

The RTL has no delay, and the outputs leave d_cosim 1 ps after the CLK rise reaches the bridge. The co-simulation therefore shows the encoder's function and its reset, the edges of a real output buffer and the flip-flops taking the code, but not the encoder's own timing. Its outputs arrive 2.3 ns before the falling edge, earlier than any synthesised encoder, and its clock gate, clock tree, flip-flops and gates draw nothing from DVDD, in operation or in power-down. The encoder's power and its power-down current come from report_power on the routed netlist in the flow bench (fogs_encoder, Power). The encoder's set-up to the falling edge rests on the setup and hold slack of its OpenROAD flow, whose outputs are constrained to the falling edge of CLK.

The early arrival is also the hard case for the driver's master latch, which opens at the rise while the slave closes. At the fast corner T1 moves 0.12 ns after the rise, and early_lsb shows that the output stays within a few hundredths of an LSB of its old level until the latching edge.

A gate-level co-simulation with the flow's netlist, the kit's cell models (sg13g2_stdcell.v and sg13g2_udp.v) and the flow's SDF was tried on a small scale: two kit cells (sg13g2_dfrbp_1 and sg13g2_a21o_1) in a hand-written netlist, with a hand-written SDF, compiled with ``iverilog -g2012 -gspecify`` and run with ``$sdf_annotate`` in Icarus 13. The flow's own netlist and SDF were not used.

- The models compile, with 68 messages "ifnone with an edge-sensitive path is not supported" in 17 cells (among them sg13g2_a21o_1, sg13g2_xor2_1, sg13g2_mux2_1 and the scan flip-flops). Those paths are dropped.
- Icarus supports no timing check. $setuphold, $recrem and $width are ignored, their delayed signals become copies of the originals, and the SDF reader reports "TIMINGCHECK not supported". Set-up and hold are never checked.
- Unconditional IOPATH entries are annotated. The flip-flop's clock to Q of 0.4 ns and an a21o delay of 0.2 ns both appeared.
- IOPATH entries under COND are dropped without a message. The a21o with ``(COND B1==1'b0 (IOPATH A1 X ...))`` alone switched with no delay. OpenSTA writes every arc that has an sdf_cond under COND, and the kit's slow Liberty holds 70 of them, among them the a21o's arcs from A1 and A2. Only the unconditional arcs beside them would be annotated.

A gate-level co-simulation in Icarus would thus carry part of the encoder's delays and none of its timing checks. The testbenches co-simulate the RTL, and the encoder's timing is judged by the flow's slack alone.
