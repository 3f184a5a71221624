fogs_encoder
============

fogs_encoder registers the 8-bit code on the rising edge of CLK and decodes it into the 15 thermometer bits T[15:1] of the unary sources and the 4 binary bits B[3:0]. It is synthesisable SystemVerilog in rtl/fogs_encoder.sv, placed and routed on the kit's sg13g2_stdcell library by the stock OpenROAD flow through flow/run.sh. fogs_driver captures its outputs on the following falling edge. The register clock passes through the kit's clock-gating cell, which stops it in power-down.

Function
--------

The register holds the code from each rising edge of its clock. With FORMAT low the code is D[7:0] (straight binary). With FORMAT high D[7] is inverted on its way into the register, so two's complement input from -128 to 127 becomes code 0 to 255. RST_N low clears the register asynchronously, so the outputs show code 0 for as long as RST_N is low.

The upper nibble of the code is split into two 2-bit groups. code[7:6] gives the row thermometer R[a] = (code[7:6] > a) and code[5:4] the column thermometer C[b] = (code[5:4] > b), for a and b from 0 to 2. Unary element k, with k - 1 = 4a + b, is::

    T[k] = R[a] | (R[a-1] & C[b])

with R[-1] = 1, R[3] = 0 and C[3] = 0 stated as constants, so that no element reads an undefined row or column. T[k] is then 1 exactly when code[7:4] >= k. The array's placement carries the switching sequence, so source k is simply the one switched on at level k.

Each of the 19 outputs leaves through its own instance of the and-or module fogs_encoder_gate, which carries the attribute keep_hierarchy. A binary output B[i] is the registered code[i] on the gate's first input, with the other two inputs at 0. Every unary and binary bit therefore reaches the driver from the same cell.

Power-down
----------

PD high stops the register clock and clears the register, so the outputs show code 0 and the encoder draws only leakage and the clock-gating cell's own clock input.

- The register clock is the output of one sg13g2_lgcp_1, instantiated in the RTL with CLK on its clock input and the inverse of PD on its enable. Its latch is open while CLK is low and an AND gate follows it, so an enable that changes while CLK is low never shortens a clock pulse.
- The register is cleared asynchronously while PD is high (clear_n = RST_N and not PD).
- A flag register, awake, is cleared by PD and set by the first register edge after exit. Each data bit enters through its own instance of the kept module fogs_encoder_hold, an AND gate with awake. D is thus held at 0 ahead of the register while the encoder sleeps, and a toggling D stops at the hold gate's input. The sign bit is inverted for FORMAT after its hold gate and then gated with awake again, so FORMAT does not reach the register in power-down either.
- Because D is still held at the first register edge after exit, that edge registers code 0, and the next one registers the input's code. This holds in both formats, so the first code after exit is 0 and not mid-scale.

========  ===================  =====================================================================
Period    PD at the rising     Code registered
          edge
========  ===================  =====================================================================
asleep    high                 none (clock stopped), register cleared to 0
first     low                  0, and awake is set
next      low                  D, with D[7] inverted when FORMAT is high
========  ===================  =====================================================================

PD must be taken and released while CLK is low, as the macrocell's pin table states. The flag awake powers up unknown. It is set by the first rising edge of CLK with PD low, which every testbench gives while RST_N is still low, so no unknown level reaches the outputs after reset.

Ports
-----

=========  =========  ========================================================
Port       Direction  Function
=========  =========  ========================================================
CLK        input      sample clock, 200 MHz, register on the rising edge
RST_N      input      asynchronous reset, code 0 while low
PD         input      power-down, active high, taken and released while CLK is low
FORMAT     input      static, low for straight binary, high for two's complement
D[7:0]     input      input code
T[15:1]    output     thermometer bits, T[k] = 1 when code[7:4] >= k
B[3:0]     output     registered code[3:0]
=========  =========  ========================================================

Timing
------

The register launches on the rising edge, and the flip-flops of fogs_driver capture T and B on the falling edge half a period later. The driver needs its data 0.2 ns before that edge at the slow corner (fogs_driver, Timing margins), so clock gate, register, decode and output buffers have 2.3 ns. The switches change after the falling edge, 1.5 periods after the edge that registered the code.

The outputs are constrained to the falling edge with ``set_output_delay -clock_fall -max 0.2``, which puts the required time at 2.3 ns after the rise. An output delay of 0.2 ns on the rising edge would require the data only at 4.8 ns, and so would accept paths that miss the driver's master latch by more than 2 ns (Design review, Review of the layout, encoder and model plans, D3).

The driver's slave latch closes at the rising edge, when its master opens, and with data that changes 0.15 ns after the rise its gate lines stay unchanged at the fast corner (fogs_driver, run M4). A new code that left the register sooner could pass both latches in one edge. The outputs therefore carry ``set_output_delay -min -0.15 -add_delay`` on the rising edge, which requires every output to hold until 0.15 ns after the rise that launches it. The earlier bound, ``-clock_fall -min -0.3``, was measured against the falling edge before the launch and was met by any path (Design review, Review of the third release and of the plan for modes and drawn blocks, M5).

fogs/flow.py fails unless every output is required at 2.3 ns on the falling edge for setup and at 0.15 ns on the rising edge for hold, at both corners. hold_slack_ns is the worst hold slack of all path groups at both corners, the outputs' rising-edge check included.

The clocked testbenches of the macrocell move D, RST_N and PD 1 ns after the falling edge through 50 ohm with 0.1 ns edges. The input delays of D, RST_N, PD and FORMAT are therefore 3.5 ns (min) and 3.6 ns (max) after the rising edge. FORMAT is static, but it is timed like the data. OpenSTA checks the enable of sg13g2_lgcp_1 against the next rising edge (clock-gating set-up of 0.15 ns at slow) and the asynchronous clear against the register's recovery and removal.

The co-simulation in the clocked testbenches runs this RTL in Icarus without delays. It shows function, not timing, so the encoder's timing rests on the slack of the routed design below.

Flow
----

flow/run.sh runs the Makefile of OpenROAD-flow-scripts from $FLOW_HOME with DESIGN_CONFIG set to flow/config.mk. Every output of the flow goes to $SIGNOFF_DIR when signoff runs the script, and to build/flow otherwise. The script empties the flow's folders first, because the flow's make does not follow edits to the configuration. It then times the routed design once more with flow/timing.tcl, records the switching activity of the final netlist in Icarus, reports its power with flow/power.tcl and hands the reports to fogs/flow.py, which prints the five figures. A failed flow step, simulation or report, a missing report, a line it cannot read or an output that fails the checks below makes the script exit non-zero.

================================  =========================================  ==========================================================
Setting                           Value                                      Reason
================================  =========================================  ==========================================================
PLATFORM                          ihp-sg13g2                                 sg13g2_stdcell
SYNTH_KEEP_MODULES                fogs_encoder_gate fogs_encoder_hold        one gate per output, one hold gate per data bit
BUFFER_PORTS_ARGS                 -outputs                                   no input buffer ahead of the hold gates
CORNERS                           slow fast                                  repair and timing at both DVDD corners
SLOW_LIB_FILES                    sg13g2_stdcell_slow_1p08V_125C.lib         DVDD 1.08 V at 125 C
FAST_LIB_FILES                    sg13g2_stdcell_fast_1p32V_m40C.lib         DVDD 1.32 V at -40 C
HOLD_SLACK_MARGIN                 0.1 ns                                     hold repair with margin
DIE_AREA, CORE_AREA               96 um square, core 60 um square            the TopMetal1 straps of the kit's grid need 54 um of core
PLACE_DENSITY                     0.6
CTS_CLUSTER_SIZE                  8                                          Liberty's fanout limit of 8 binds the tree
CTS_BUF_DISTANCE                  100 um
MAKE_TRACKS                       flow/tracks.tcl                            0.48 um by 0.42 um on Metal1 to Metal5, the cells' grid
FASTROUTE_TCL                     flow/fastroute.tcl                         layer adjustment 0.3
FILL_CELLS                        sg13g2_fill_1 sg13g2_fill_2                no decap cells
NUM_CORES                         1                                          a run repeats exactly
================================  =========================================  ==========================================================

The platform lists sg13g2_lgcp_1 among its cells not to use, and its Liberty marks it dont_use. That keeps the resizer from choosing it, while the instance in the RTL passes synthesis as a black box of the Liberty and stays through the flow. The clock tree builder then buffers the gated clock to the nine registers, and CLK reaches the gate's clock input with no buffer ahead of it.

flow/constraint.sdc holds a 5 ns clock on CLK with 0.1 ns edges, a derate of 0.95 early and 1.05 late on every cell and net, the input and output delays above, and a load of 15 fF on every output (the driver's data input, 7.9 fF at fast, with its wire). The flow repairs timing after the clock tree in its own step. The SDC names the clock at the CLK port only and nothing in it moves once the tree is built, so the flow does not need SKIP_CTS_REPAIR_TIMING with the SDC sourced again in POST_CTS_TCL.

flow/timing.tcl reads the final database, both corners' Liberty, the committed SDC and the parasitics that the flow extracted with OpenRCX, through flow/routed.tcl, which flow/power.tcl sources too. The kit's extraction rules hold one model, so both corners read the same parasitics, and the 5 % derate also acts on the wires. Into timing.txt in the flow's folder it writes the worst setup and hold slack of every path group at each corner, the setup and hold requirement and edge of every output, and the chain of cells from each output port back to the first cell that is not a buffer.

Kept gates
----------

With the flow's default Verilog reader, yosys keeps fogs_encoder_gate and fogs_encoder_hold as modules. Each of the 19 output gates becomes one sg13g2_a21o_1 and each of the 8 hold gates one sg13g2_and2_1. The constant inputs (R[-1], R[3], C[3] and the unused inputs of the binary gates) do not cross the kept boundary, so they become tie cells and every output gate keeps the same cell. OpenROAD flattens the hierarchy when it reads the netlist, but the instance names keep it (unary[1].gate/_0_ to unary[15].gate/_0_, binary[0].gate/_0_ to binary[3].gate/_0_ and hold[0].gate/_0_ to hold[7].gate/_0_). The flow then puts one sg13g2_buf_1 between every output gate and its port, and the resizer leaves all 19 gates at sg13g2_a21o_1. No buffer is placed on an input port.

fogs/flow.py fails unless the chain of every output T[k] ends at the instance unary[k].gate and that of B[i] at binary[i].gate, and unless all 19 chains hold the same cells. In the run below each output is the port, one sg13g2_buf_1 and its own sg13g2_a21o_1.

The SystemVerilog reader of yosys-slang (SYNTH_HDL_FRONTEND = slang) is not used. It dropped the keep_hierarchy attribute and turned each instance into a module of its own (fogs_encoder_gate$fogs_encoder.unary[1].gate and so on), so SYNTH_KEEP_MODULES named no module and synthesis stopped with "No such module: fogs_encoder_gate".

Power
-----

The power figures come from OpenROAD's report_power on the routed netlist, with the flow's parasitics, at the slow and at the fast Liberty. The switching activity is recorded, not set with set_power_activity. flow/activity_tb.sv drives the final netlist 6_final.v in Icarus with the kit's own cell models (sg13g2_stdcell.v and sg13g2_udp.v, read in place under $PDK_ROOT) and without delays, and dumps a VCD over 40 periods of 5 ns, from a rising edge to a rising edge. flow/power.tcl reads each VCD with read_vcd and reports the power of the whole design at each corner.

=============  ==========================================================================================
Activity       Stimulus, after four periods of warm-up
=============  ==========================================================================================
active         CLK at 200 MHz, D alternating between 0 and 255 every period (every bit toggles every period),
               1 ns after the falling edge as in the power testbench, RST_N high, PD and FORMAT low
powerdown      the same CLK and D, with PD high from the second period on
=============  ==========================================================================================

The testbench fails unless the routed netlist shows, at every falling edge, all elements on or all off as the registered code asks, and code 0 in power-down. fogs/flow.py fails unless every pin of the design took its activity from the VCD (none from propagation) and unless each power figure is the sum of its internal, switching and leakage parts. encoder_power_mw is the larger total power of the two corners in the active case. encoder_powerdown_ua is the larger DVDD current of the two corners in power-down, the power divided by the corner's DVDD (1.08 V at slow, 1.32 V at fast). The simulation has no delays, so glitches are not counted.

Without the gate the idle encoder would draw about 40 uA at slow from its registers, clock buffers and input buffers (Design review, Review of the third release and of the plan for modes and drawn blocks, P4). With it, the clock-gating cell's clock input is the only part that still switches, and the row encoder_powerdown holds the current to 10 uA.

Results
-------

The figures come from one run of ``signoff sim signoff/fogs.toml flow`` with ``--out`` in a folder of its own, on the working tree of this change. They are from the routed layout with the flow's own extraction. The slacks per corner and per output and the power per corner are printed by fogs/flow.py in the same run, the paths named are those of its timing.log, and the cells are those of the flow's final netlist 6_final.v. The clock-gating slack comes from report_checks to clock_gate/GATE, run by hand in OpenROAD on the same routed database with the same Liberty, SDC and parasitics.

========================================  ==============================  ==============================
Figure                                    Slow (1.08 V, 125 C)            Fast (1.32 V, -40 C)
========================================  ==============================  ==============================
worst setup slack, all groups             0.631 ns (T[6])                 1.133 ns (RST_N recovery)
worst setup slack of an output            0.631 ns (T[6])                 1.598 ns (T[6])
worst hold slack, all groups              0.620 ns (awake to code[7])     0.216 ns (B[1])
worst hold slack of an output             0.709 ns (B[1])                 0.216 ns (B[1])
clock-gating set-up slack of PD           1.14 ns
power, active                             277.0 uW                        427.6 uW
power, power-down                         2.615 uW (2.42 uA)              3.702 uW (2.80 uA)
========================================  ==============================  ==============================

===========================================  ==========================================================
Figure                                       Value
===========================================  ==========================================================
violations (routing DRC and antenna)         0
setup_slack_ns, worst of both corners        0.6314
hold_slack_ns, worst of both corners         0.2157
encoder_power_mw, larger of both corners     0.4276
encoder_powerdown_ua, larger of both         2.8043 (limit 10)
cells, fill excluded                         89, 1179.4 um2
cells by kind                                19 sg13g2_a21o_1, 11 sg13g2_and2_1 (8 hold gates), 2 sg13g2_or2_1, 1 sg13g2_xor2_1, 1 sg13g2_nor2b_1, 1 sg13g2_inv_1, 9 sg13g2_dfrbpq_1, 1 sg13g2_lgcp_1, 19 tie cells, 19 output buffers and 2 placement buffers (sg13g2_buf_1), 3 clock buffers (sg13g2_buf_2) and 1 clock load (sg13g2_inv_1)
die and core                                 96 um by 96 um, core 3375 um2, 35 % used
run time                                     71 s of wall time, 74 s of CPU time
===========================================  ==========================================================

In power-down the whole 2.6 to 3.7 uW is the clock input of sg13g2_lgcp_1 and leakage (under 0.06 uW), so the figure does not depend on D.

At slow the unary outputs arrive 1.33 to 1.67 ns after the rising edge and the binary ones 0.97 ns, because the row and column decode sits ahead of the unary gates (required time less slack, from the output lines of timing.txt in the same run). The driver captures all of them on the falling edge, so this spread does not reach the switches. At fast the earliest output moves 0.37 ns after the rise (B[1]), 0.22 ns after the driver's hold ends. The clock gate and the two-level tree behind it put the register clock later than before the gate was added, which took 0.4 ns from the output setup slack at slow.

Testbench
---------

The encoder bench, ``python3 benches/encoder.py``, compiles benches/encoder_tb.sv with rtl/fogs_encoder.sv, the real-number model model/fogs_dac.sv and the kit's cell models (for sg13g2_lgcp_1) in Icarus (``iverilog -g2012``). The kit's models bring 68 messages about edge-sensitive timing paths that Icarus does not support, which the bench counts in one line, because a zero-delay simulation does not use them. It writes a parameter file of ideal elements (16 units for every T, 8, 4, 2 and 1 for B3 to B0, no output conductance, 100 ps delay and 50 ps edge), runs vvp and prints ``failures``. It exits non-zero when compilation or simulation fails or when the testbench prints no single failures line. An X or Z that the model reports at a falling edge counts as a failure too.

The testbench drives the top module fogs_dac, so the encoder feeds the model's core as in the macrocell. D, RST_N, PD and FORMAT move 1 ns after a falling edge, and every check comes 0.5 ns before the next falling edge, when the model's edges have settled for 4.5 ns.

- T and B are compared with the thermometer and binary value of the code that the register must hold, and any X or Z on them is a failure.
- IOUTP must equal code times I_u and IOUTN (255 - code) times I_u within 0.001 I_u, with I_u = 4 mA / 255, for the code latched at the previous falling edge, and both must be 0 in power-down. The driver latches nothing in power-down, so after exit the outputs carry the code latched before it until the next falling edge.
- Straight binary: an ascending and a descending ramp, eight full-scale steps and every code once in the order (167 i + 89) mod 256.
- Two's complement: D from 128 up through 255 and 0 to 127, which registers every code from 0 to 255 in turn, and the same permutation.
- RST_N is low from the start. The outputs are checked at 0.1 ns and 1 ns, before the first clock, and through three periods with full scale on D. Later RST_N falls 1.3 ns after a rising edge, away from every clock edge, and T and B must show code 0 within 1 ps and through two more periods.
- Power-down in mid-stream, once in each format: T and B must show code 0 within 1 ps of PD, and through every period in power-down while D alternates between 0 and 255. After exit the first code registered must be 0 with D not 0 (or, in two's complement, with D at 0, which would register mid-scale), and the next must be the input's.
- Reset with power-down: RST_N taken and released while PD is high, and PD taken and released while RST_N is low. After the first the exit runs as above, and after the second the first code after the release of RST_N is the input's.

Every mismatch is printed with its time, the phase of the test and its code. ``signoff sim signoff/fogs.toml encoder`` on the working tree of this change printed failures = 0 after 2767 checks, in 48 s of CPU time.

The planted logic fault tests/faults/encoder_low_row.patch ties R[-1] to 0, so T1, T2 and T3 stay off until code 64. It was applied with ``patch -p1`` to a copy of the same tree, where ``python3 benches/encoder.py`` with SIGNOFF_DIR set to a folder of its own printed failures = 498. The fault encoder_low_row of signoff/fogs.toml therefore fails the row encoder_bench. The same testbench also failed 6 times with the first code after exit taken from D, 2 times with FORMAT passed to the register while D is held, and 16 times with the register not cleared by PD, each a change to a copy of the RTL that was then discarded.
