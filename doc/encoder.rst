fogs_encoder
============

fogs_encoder registers the 8-bit code on the rising edge of CLK and decodes it into the 15 thermometer bits T[15:1] of the unary sources and the 4 binary bits B[3:0]. It is synthesisable SystemVerilog in rtl/fogs_encoder.sv, placed and routed on the kit's sg13g2_stdcell library by the stock OpenROAD flow through flow/run.sh. fogs_driver captures its outputs on the following falling edge.

Function
--------

The register holds D[7:0] from each rising edge of CLK. RST_N low clears it asynchronously, so the outputs show code 0 for as long as RST_N is low.

The upper nibble is split into two 2-bit groups. D[7:6] gives the row thermometer R[a] = (D[7:6] > a) and D[5:4] the column thermometer C[b] = (D[5:4] > b), for a and b from 0 to 2. Unary element k, with k - 1 = 4a + b, is::

    T[k] = R[a] | (R[a-1] & C[b])

with R[-1] = 1, R[3] = 0 and C[3] = 0 stated as constants, so that no element reads an undefined row or column. T[k] is then 1 exactly when D[7:4] >= k. The array's placement carries the switching sequence, so source k is simply the one switched on at level k.

Each of the 19 outputs leaves through its own instance of the and-or module fogs_encoder_gate, which carries the attribute keep_hierarchy. A binary output B[i] is the registered D[i] on the gate's first input, with the other two inputs at 0. Every unary and binary bit therefore reaches the driver from the same cell.

Ports
-----

=========  =========  ========================================================
Port       Direction  Function
=========  =========  ========================================================
CLK        input      sample clock, 200 MHz, register on the rising edge
RST_N      input      asynchronous reset, code 0 while low
D[7:0]     input      straight binary code
T[15:1]    output     thermometer bits, T[k] = 1 when D[7:4] >= k
B[3:0]     output     registered D[3:0]
=========  =========  ========================================================

Timing
------

The register launches on the rising edge, and the flip-flops of fogs_driver capture T and B on the falling edge half a period later. The driver needs its data 0.2 ns before that edge at the slow corner (fogs_driver, Timing margins), so register, decode and output buffers have 2.3 ns. The switches change after the falling edge, 1.5 periods after the edge that registered the code.

The outputs are constrained to the falling edge with ``set_output_delay -clock_fall -max 0.2``, which puts the required time at 2.3 ns after the rise. An output delay of 0.2 ns on the rising edge would require the data only at 4.8 ns, and so would accept paths that miss the driver's master latch by more than 2 ns (Design review, Review of the layout, encoder and model plans, D3). The flow's reader fails unless every output is required at 2.3 ns on the falling edge at both corners.

The hold bound ``-min -0.3`` keeps each output steady for 0.3 ns after the falling edge. That is longer than the driver's whole delay from CLK to its gate lines at slow (252 ps), which contains the delay of its internal clock. The next code only leaves the register after the following rising edge, so the hold slack is near half a period.

The clocked testbenches of the macrocell move D and RST_N 1 ns after the falling edge through 50 ohm with 0.1 ns edges. The input delays are therefore 3.5 ns (min) and 3.6 ns (max) after the rising edge. 50 ohm into an input pin adds well under 1 ps.

The co-simulation in the clocked testbenches runs this RTL in Icarus without delays. It shows function, not timing, so the encoder's timing rests on the slack of the routed design below.

Flow
----

flow/run.sh runs the Makefile of OpenROAD-flow-scripts from $FLOW_HOME with DESIGN_CONFIG set to flow/config.mk. Every output of the flow goes to $SIGNOFF_DIR when signoff runs the script, and to build/flow otherwise. The script empties the flow's folders first, because the flow's make does not follow edits to the configuration. It then times the routed design once more with flow/timing.tcl and hands the reports to fogs/flow.py, which prints the three figures. A failed flow step, a missing report, a line it cannot read or an output that fails the checks below makes the script exit non-zero.

================================  =========================================  ==========================================================
Setting                           Value                                      Reason
================================  =========================================  ==========================================================
PLATFORM                          ihp-sg13g2                                 sg13g2_stdcell
SYNTH_KEEP_MODULES                fogs_encoder_gate                          one gate per output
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

flow/constraint.sdc holds a 5 ns clock on CLK with 0.1 ns edges, a derate of 0.95 early and 1.05 late on every cell and net, the input and output delays above, and a load of 15 fF on every output (the driver's data input, 7.9 fF at fast, with its wire). The flow repairs timing after the clock tree in its own step. The SDC names the clock at the CLK port only and nothing in it moves once the tree is built, so the flow does not need SKIP_CTS_REPAIR_TIMING with the SDC sourced again in POST_CTS_TCL.

flow/timing.tcl reads the final database, both corners' Liberty, the committed SDC and the parasitics that the flow extracted with OpenRCX. The kit's extraction rules hold one model, so both corners read the same parasitics, and the 5 % derate also acts on the wires. Into timing.txt in the flow's folder it writes the worst setup and hold slack of every path group at each corner, the required time and edge of every output, and the chain of cells from each output port back to the first cell that is not a buffer.

Kept gates
----------

With the flow's default Verilog reader, yosys keeps fogs_encoder_gate as a module and maps each of its 19 instances to one sg13g2_a21o_1. The constant inputs (R[-1], R[3], C[3] and the unused inputs of the binary gates) do not cross the kept boundary, so they become tie cells and every gate keeps the same cell. OpenROAD flattens the hierarchy when it reads the netlist, but the instance names keep it (unary[1].gate/_0_ to unary[15].gate/_0_ and binary[0].gate/_0_ to binary[3].gate/_0_). The flow then puts one sg13g2_buf_1 between every gate and its port, and the resizer leaves all 19 gates at sg13g2_a21o_1.

fogs/flow.py fails unless the chain of every output T[k] ends at the instance unary[k].gate and that of B[i] at binary[i].gate, and unless all 19 chains hold the same cells. In the run below each output is the port, one sg13g2_buf_1 and its own sg13g2_a21o_1.

The SystemVerilog reader of yosys-slang (SYNTH_HDL_FRONTEND = slang) is not used. It dropped the keep_hierarchy attribute and turned each instance into a module of its own (fogs_encoder_gate$fogs_encoder.unary[1].gate and so on), so SYNTH_KEEP_MODULES named no module and synthesis stopped with "No such module: fogs_encoder_gate".

Results
-------

The figures come from one run of ``signoff sim signoff/fogs.toml flow`` with ``--out`` in a folder of its own, in a working tree on commit 7c2d818 with the encoder's files and model/fogs_dac.sv added. They are from the routed layout with the flow's own extraction. The slacks per corner and per output are printed by fogs/flow.py in the same run, and the cells are those of the flow's final netlist 6_final.v.

========================================  ==============================  ==============================
Figure                                    Slow (1.08 V, 125 C)            Fast (1.32 V, -40 C)
========================================  ==============================  ==============================
worst setup slack, all groups             0.992 ns (RST_N recovery)       1.224 ns (RST_N recovery)
worst setup slack of an output            1.063 ns (T[9])                 1.780 ns (T[9])
worst hold slack                          2.909 ns                        2.501 ns
========================================  ==============================  ==============================

===========================================  ==========================================================
Figure                                       Value
===========================================  ==========================================================
violations (routing DRC and antenna)         0
setup_slack_ns, worst of both corners        0.9916
hold_slack_ns, worst of both corners         2.5012
cells, fill excluded                         81, 1037.8 um2
cells by kind                                19 sg13g2_a21o_1, 2 sg13g2_and2_1, 2 sg13g2_or2_1, 8 sg13g2_dfrbpq_1, 18 tie cells, 28 port buffers and 1 fanout buffer (sg13g2_buf_1), 3 clock buffers (sg13g2_buf_2)
die and core                                 96 um by 96 um, core 3375 um2, 31 % used
run time                                     98 s of wall time, 99 s of CPU time beside a second flow run (78 s and 82 s in an earlier run with no other job)
===========================================  ==========================================================

At slow the unary outputs arrive 1.11 to 1.24 ns after the rising edge and the binary ones 0.80 to 0.81 ns, because the row and column decode sits ahead of the unary gates (required time less slack, from the output lines of timing.txt in the same run). The driver captures all of them on the falling edge, so this spread does not reach the switches.

Testbench
---------

The encoder bench, ``python3 benches/encoder.py``, compiles benches/encoder_tb.sv with rtl/fogs_encoder.sv and the real-number model model/fogs_dac.sv in Icarus (``iverilog -g2012``). It writes a parameter file of ideal elements (16 units for every T, 8, 4, 2 and 1 for B3 to B0, no output conductance, 100 ps delay and 50 ps edge), runs vvp and prints ``failures``. It exits non-zero when compilation or simulation fails or when the testbench prints no single failures line. An X or Z that the model reports at a falling edge counts as a failure too.

The testbench drives the top module fogs_dac, so the encoder feeds the model's core as in the macrocell. D moves 1 ns after each falling edge, and every check comes 0.5 ns before the next falling edge, when the model's edges have settled for 4.5 ns.

- T and B are compared with the thermometer and binary value of the registered code, and any X or Z on them is a failure.
- IOUTP must equal code times I_u and IOUTN (255 - code) times I_u within 0.001 I_u, with I_u = 4 mA / 255, for the code latched at the previous falling edge.
- The codes run as an ascending ramp, a descending ramp, eight full-scale steps and every code once in the order (167 i + 89) mod 256, so each code is followed by a different one on the next clock.
- RST_N is low from the start. The outputs are checked at 0.1 ns and 1 ns, before the first clock, and through three periods with full scale on D. Later RST_N falls 1.3 ns after a rising edge, away from every clock edge, and T and B must show code 0 within 1 ps and through two more periods.

Every mismatch is printed with its time, the phase of the test and its code. ``signoff sim signoff/fogs.toml encoder`` in the same working tree and beside a flow run printed failures = 0 after 1570 checks, in 45 s of CPU time (36 s in an earlier run with no other job).

The planted logic fault tests/faults/encoder_low_row.patch ties R[-1] to 0, so T1, T2 and T3 stay off until code 64. It was applied with ``patch -p1`` to a copy of the same tree, where ``python3 benches/encoder.py`` with SIGNOFF_DIR set to a folder of its own printed failures = 286. The fault encoder_low_row of signoff/fogs.toml therefore fails the row encoder_bench.
