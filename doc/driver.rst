fogs_driver
===========

fogs_driver latches the thermometer and binary bits on the falling edge of CLK and drives the gate pairs of the 19 current switches in fogs_switch. Each element holds a static master-slave flip-flop of transmission-gate latches and two low-crossing drivers on DVDD. A driver pulls its gate line down fast and lets it rise slowly, so the gate pair of a switching element crosses between 0.13 and 0.21 DVDD at the three corners (run N) and both switches conduct at the crossing. The block is the subcircuit fogs_driver in spice/fogs_driver.spice. Its 20 elements are instances of the subcircuit fogs_driver_element in the same file, and it uses sg13_lv_nmos and sg13_lv_pmos only, plus two kit wire loads (cparasitic) on the clock spine.

Topology
--------

The encoder changes T[15:1] and B[3:0] between 0.3 and 2.5 ns after the rising edge of CLK. The master latch of every element is open while CLK is high and its slave latch while CLK is low, so GP and GN change once per period, after the falling edge, and the encoder's delays and skew do not reach the switches (Design review of the architecture, R4). After the falling edge GP = not D and GN = D. A 1 therefore turns on the switch to IOUTP.

One clock buffer chain feeds all 20 elements. CKN comes from a single stage on CLK and CK from two, so at the falling edge CKN rises first and CK falls 33 ps later at typical (47 ps at slow, 26 ps at fast). Each of the two nets carries 30 fF of estimated spine wire, with a branch of equal length to every element. Because the chain and the flip-flops are identical for all elements, the skew between elements comes from the output stages alone.

In the master, an input transmission gate writes node MASTER, and two inverters produce MASTER_N and MASTER_Q. A minimum keeper gate closes the loop from MASTER_Q while CK is low. Both inverter outputs are static when the slave opens. The slave has two transmission gates, one from MASTER_N to SLAVE_N and one from MASTER_Q to SLAVE, and a weak cross-coupled inverter pair that holds both nodes while CK is high. The NMOS of each slave gate is on CKN, so it opens first and pulls the falling slave node. The PMOS on CK and the keeper then pull the rising one.

GP is an inverter on SLAVE and GN an inverter on SLAVE_N, each with a pull-down about four times as wide as its pull-up. In a transition the falling gate line follows the rising slave node and falls from 90 to 10 % in 57 ps at typical. The rising gate line starts from the falling slave node at about the same time but takes 330 ps from 10 to 90 %, so the pair crosses low and the two switches are never off together.

Every gate line carries its switch gate and the 10 fF wire load that fogs_core places between the blocks. The binary drivers are sized against that total, so they shrink much less than their switches. They were sized for switches of 0.5 um per LSB, where every binary crossing stayed within 5.3 ps of the mean unary one at the three corners. The present switches have 0.75 um per LSB, which loads the unary lines more, and the binary crossings now come up to 8.7 ps before the unary mean (Present switches, below). All devices have the minimum length, which keeps the binary and unary stages tracking across process, supply and temperature. The sizes depend on that wire estimate. Without the 10 fF loads the binary elements cross up to 34 ps before the unary ones and the highest crossing rises to 0.38 DVDD at typical (run W under Testbench), so the binary drivers must be sized again whenever the estimate changes.

The first stage of each path is a NAND gate of CLK and ENABLE, so the chain stops in power-down with CKN and CLK_B high and CK low. ENABLE comes from the clock gate, a latch that is transparent while CLK is low and holds the inverse of PD while CLK is high, as the kit's clock-gating cell sg13g2_lgcp_1 does. PD is therefore taken only while CLK is low, when both NAND outputs are high whatever ENABLE does, so the chain gets no runt pulse when PD rises or falls. The latch is a pass gate from PD to node HOLD, an inverter from HOLD to ENABLE and a long, weak inverter back. In the NAND gates the CLK transistors are those of the former inverters, and the ENABLE transistors sit below the NMOS and beside the PMOS. The NMOS on ENABLE is twice as wide as the one on CLK, and the PMOS on ENABLE only holds the output high in power-down, so the falling edge of CLK, which the drivers are timed from, passes through the same devices as before. With CK low the slaves are open and every master holds its value through its keeper, so the flip-flops keep their state through power-down. PD must settle before the rising edge of CLK that ends the low phase. The testbenches move it 1 ns after a falling edge, and its set-up time was not measured.

The 20th element is a dummy. Its input is tied to VSS, and its gate lines drive two PMOS gates of the unary switch size inside the block (source, drain and well on DVDD). It loads the clock like the others and never toggles.

Ports
-----

=============  =========  ======================================================
Port           Direction  Function
=============  =========  ======================================================
DVDD           supply     1.08 to 1.32 V
VSS            ground     0 V
CLK            input      sample clock, 200 MHz, about 76 fF at typical
PD             input      power-down, active high, taken while CLK is low
T1 to T15      input      thermometer bits, about 7.6 fF each at typical
B0 to B3       input      binary bits, about 7.6 fF each at typical
GP1 to GP15    output     unary gates of the switches to IOUTP, not D
GPB0 to GPB3   output     binary gates of the switches to IOUTP, not D
GN1 to GN15    output     unary gates of the switches to IOUTN, D
GNB0 to GNB3   output     binary gates of the switches to IOUTN, D
=============  =========  ======================================================

Devices
-------

All lengths are 0.13 um except in the keeper of the clock gate. The kit computes the junction areas from W and ng, so the netlist leaves as and ad at zero. The block holds 420 MOSFETs, 20 in each element and 20 outside them.

Each element (fogs_driver_element):

==============  =====  ======  ================================================
Devices         Type   W (um)  Reason
==============  =====  ======  ================================================
XMGN, XMGP      n, p   0.3     input gate, small because the data settle early
XM1N, XM2N      n      1       write a slave node through a pass gate
XM1P, XM2P      p      2       same
XMKN, XMKP      n, p   0.15    master keeper, minimum
XSGN, XTGN      n      0.8     on CKN, open first and pull the falling node
XSGP, XTGP      p      0.8     on CK, pull the rising node
XSKN, XTKN      n      0.15    slave keeper, weak so the pass gates win
XSKP, XTKP      p      0.3     slave keeper, helps the rising node up
XGPN, XGNN      n      wpd     fast pull-down of GP and GN
XGPP, XGNP      p      wpu     slow pull-up, about wpd / 4
==============  =====  ======  ================================================

Drivers per element class:

========  ============  ========  ========
Element   Switch        wpd (um)  wpu (um)
========  ============  ========  ========
T1..T15   12u, ng=4     2.2       0.5
B3        6u, ng=2      1.3       0.32
B2        3u            1         0.25
B1        1.5u          0.85      0.21
B0        0.75u         0.75      0.19
dummy     12u, ng=4     2.2       0.5
========  ============  ========  ========

Clock gate, clock chain and dummy load:

======  =====  ==============  =======================================================
Device  Type   W (um)          Reason
======  =====  ==============  =======================================================
XGCN    n      0.3             CLK_N for the latch, small because it runs in power-down
XGCP    p      0.3             same
XGTN    n      0.3             pass gate from PD to HOLD, open while CLK is low
XGTP    p      0.3             same
XGIN    n      1               ENABLE, drives the four ENABLE gates of the NANDs
XGIP    p      2               same
XGKN    n      0.15, L 1       keeper, long so that PD overwrites it
XGKP    p      0.15, L 1       same
XCKNP   p      32, ng=4        CKN rise opens 20 slaves and charges the spine
XCKNH   p      0.5             holds CKN high in power-down, small to load CKN little
XCKNN   n      3               CKN fall is not critical, small to limit the CLK load
XCKNE   n      6               ENABLE, static in operation, twice XCKNN
XCBP    p      6, ng=2         fast rise of CLK_B, so CK falls soon after CKN rises
XCBH    p      0.5             holds CLK_B high in power-down
XCBN    n      2               predriver for CK
XCBE    n      4               ENABLE, static in operation, twice XCBN
XCKN    n      10, ng=2        CK fall opens the slave PMOS gates
XCKP    p      4, ng=2         CK rise is not critical
XWCKN   wire   30 fF           CKN spine estimate
XWCK    wire   30 fF           CK spine estimate
XDLP    p      12, ng=4        dummy GP load, unary switch gate
XDLN    p      12, ng=4        dummy GN load, unary switch gate
======  =====  ==============  =======================================================

Testbench
---------

The testbench of the block alone is benches/driver.sp, which signoff runs as bench driver of signoff/fogs.toml at the three corners in CI. No row judges its figures. It instantiates fogs_driver once. CLK and the 19 data inputs are each driven through 50 ohm with 100 ps edges. CLK runs at 200 MHz with its first rising edge at 0.5 ns. Every data input toggles each period, with its 50 % point tdata after the 50 % point of the rising CLK edge (0.5 ns unless stated). Each GP and GN line drives its switch in an instance of fogs_switch and a 10 fF cparasitic (parameter wire). Every switch pair is fed from AVDD by an ideal current source of its element's current (15.686 uA per LSB, 16 LSB for a unary element), and IOUTP and IOUTN each go through 75 ohm to ground.

The testbench first measures the output resistances in two DC sweeps (see Output resistance). The transient then starts from an operating point in which .ic holds every latch in the state of its input (low), and runs for 20 ns with gear integration and a 5 ps step. The falling edges at 3.05 and 8.05 ns are not measured. The figures are taken at the falling edges at 13.05 ns (D rises) and 18.05 ns (D falls), with CLK measured at the block's port. A measure that finds nothing stops the testbench with an error and without figures, so an edge that is missed fails the run.

The 5 ps step keeps a run near one minute of CPU time. Runs at slow and fast with a 2 ps step differed from runs S and F by 0.5 ps at most in the delays, 0.2 ps in the skew and 3 mV in the crossing voltages, and took 128 and 147 s of CPU time.

The corners are the project's. Typical is tt at 27 C with DVDD at 1.2 V. Slow is mos_ss, res_wcs and cap_wcs at 125 C with DVDD at 1.08 V. Fast is mos_ff, res_bcs and cap_bcs at -40 C with DVDD at 1.32 V.

Every figure on this page comes from one of the runs below or from the runs N and N2 under Present switches. The runs below were made from the root of a clone of commit 4b2c983 with this testbench added, so on the schematic netlists of fogs_driver and fogs_switch of that commit, whose switches had 0.5 um of width per LSB and their wells on the common sources. Each command also had ``--out`` with a folder of its own. The CPU time is that of the whole command under ``/usr/bin/time``.

===  =======================================================================================  =======
Run  Command                                                                                  CPU (s)
===  =======================================================================================  =======
T    ``signoff sim signoff/fogs.toml driver --corner typical``                                42
S    ``signoff sim signoff/fogs.toml driver --corner slow``                                   52
F    ``signoff sim signoff/fogs.toml driver --corner fast``                                   65
W    ``signoff sim signoff/fogs.toml driver --corner typical --at wire=0``                    52
M1   ``signoff sim signoff/fogs.toml driver --corner slow --at tdata=2.3n``                   40
M2   ``signoff sim signoff/fogs.toml driver --corner slow --at tdata=2.35n``                  41
M3   ``signoff sim signoff/fogs.toml driver --corner slow --at tdata=2.42n``                  41
M4   ``signoff sim signoff/fogs.toml driver --corner fast --at tdata=0.15n``                  50
C1   ``signoff sim signoff/fogs.toml fullscale step startup linearity driver --corner slow``
     ``--at temp=-40 --samples 0 -j 1``                                                       209
C3   ``signoff sim corners/crossings.toml fullscale step startup linearity driver``
     ``--corner slow_best_passives,fast_worst_passives --samples 0 -j 1``                     295
C4   ``signoff sim signoff/fogs.toml driver --corner fast --at temp=125 --at dvdd=1.08``      41
C5   ``signoff sim signoff/fogs.toml driver --corner fast --at temp=125``                     42
===  =======================================================================================  =======

Measured figures
----------------

Clock to crossing runs from CLK at 50 % of DVDD to the instant at which GP and GN of an element are equal. The unary figures are the mean of T1 to T15 on one edge. The skew is the spread of that delay over the 19 active elements on one edge, the larger of the two edges, and the binary offset is the largest distance of a binary element from the unary mean. The crossing voltage is the gate voltage at that instant.

===============================================  ==========================  ==============  ==============  ==============
Figure                                           Printed as                  Typical (T)     Slow (S)        Fast (F)
===============================================  ==========================  ==============  ==============  ==============
clock to crossing, unary, D rising (ps)          delay_unary_rise_ps         153.6           232.3           105.9
clock to crossing, unary, D falling (ps)         delay_unary_fall_ps         154.9           234.5           106.4
clock to crossing, all elements (ps)             delay_min_ps, delay_max_ps  150.1 to 154.9  229.8 to 238.8  100.9 to 106.4
skew between elements (ps)                       skew_ps                     3.95            7.68            5.28
binary element against unary mean (ps)           binary_offset_ps            3.95            5.15            5.28
CKN rise to CK fall (ps)                         clock_split_ps              33.0            47.2            25.7
highest crossing (V)                             crossing_max_v              0.222           0.182           0.275
highest crossing (fraction of DVDD)              crossing_max_fraction       0.185           0.168           0.209
lowest crossing (V)                              crossing_min_v              0.183           0.163           0.195
falling gate line at 10 % of DVDD (ps)           gate_fall_ps                161             252             110
rising gate line at 99 % of DVDD (ps)            gate_rise_ps                668             1157            402
falling gate line, 90 to 10 % (ps)               gate_fall_time_ps           57              98              37
rising gate line, 10 to 90 % (ps)                gate_rise_time_ps           330             599             188
rise of a switch common source at crossing (mV)  source_rise_mv              78              61              57
gate lines off their rails before an edge (%)    off_rail_pct                0.076           0.072           0.069
falling gate lines not low after an edge         latch_errors                0               0               0
gate lines beyond 10 % of DVDD                   gate_faults                 0               0               0
gate pairs not at their rails at the start       gate_faults_op              0               0               0
DVDD power, every element toggling (mW)          dvdd_power_mw               0.278           0.228           0.337
CLK input, charge per edge over DVDD (fF)        clk_input_ff                74.3            70.2            78.7
data input, charge per edge over DVDD (fF)       data_input_ff               7.61            7.29            7.94
===============================================  ==========================  ==============  ==============  ==============

The gate-line times are those of the slowest line on either edge, timed from the CLK edge. The common-source rise is the voltage of a pair's common source at its crossing less its value 0.5 ns before the edge, the largest of all pairs. Off the rails is the largest distance of any gate line from its rail in the 3 ns before each measured edge, which covers the whole time that the master latch is open. A line more than 10 % of DVDD off its rail there, or a falling line still above 10 % of DVDD 0.9 ns after the edge, counts in gate_faults. gate_faults_op counts the pairs not within 10 % of their rails at the DC operating point and at the start of the transient. The power is the mean over the two periods from 5.55 to 15.55 ns. The input loads are the charge drawn through a rising edge divided by DVDD, over 2 ns for CLK and over 1 ns for a data input (the mean of the 19), and they are the loads in the port table.

This page first quoted figures from scratch decks that were not kept. Every figure has been measured again by the runs above. Two definitions changed with it: the common-source rise was given as 80, 73 and 81 mV, and the gate lines were checked at two instants only.

Present switches
----------------

The switches now have their n-wells on DVDD and 0.75 um of width per LSB, and the dummy loads have the new unary size (corner crossings document, Switch saturation). The drivers are unchanged. Run N repeats runs T, S and F on these netlists.

===  ===============================================================================  =======
Run  Command                                                                          CPU (s)
===  ===============================================================================  =======
N    ``signoff sim signoff/fogs.toml driver --corner typical,slow,fast -j 2``          120
N2   ``signoff sim signoff/fogs.toml driver --corner typical,fast -j 2``, with the     79
     unary default of fogs_driver_element at wpd=2.6u wpu=0.6u
===  ===============================================================================  =======

===============================================  ==========================  ==============  ==============  ==============
Figure                                           Printed as                  Typical         Slow            Fast
===============================================  ==========================  ==============  ==============  ==============
clock to crossing, unary, D rising (ps)          delay_unary_rise_ps         159.8           242.0           110.3
clock to crossing, unary, D falling (ps)         delay_unary_fall_ps         161.1           244.3           110.6
clock to crossing, all elements (ps)             delay_min_ps, delay_max_ps  152.0 to 161.1  237.7 to 244.3  101.6 to 110.6
skew between elements (ps)                       skew_ps                     8.48            5.17            8.69
binary element against unary mean (ps)           binary_offset_ps            8.48            5.17            8.69
highest crossing (fraction of DVDD)              crossing_max_fraction       0.183           0.167           0.206
lowest crossing (V)                              crossing_min_v              0.163           0.150           0.174
rising gate line, 10 to 90 % (ps)                gate_rise_time_ps           354             620             206
rise of a switch common source at crossing (mV)  source_rise_mv              72              59              62
gate lines beyond 10 % of DVDD                   gate_faults                 0               0               0
DVDD power, every element toggling (mW)          dvdd_power_mw               0.296           0.242           0.359
===============================================  ==========================  ==============  ==============  ==============

The binary elements are the early ones at every corner. The output resistances of the drivers are those of the next section within 1 ohm. Wider unary output stages (run N2) moved the unary crossing by 0.5 ps at most, so they were not kept. The runs M1 to M4 and the crossings were not repeated on the present switches.

Clock gate
----------

Run G repeats run N on the netlist with the clock gate, with PD held low through 50 ohm. Each corner was one command, ``signoff sim signoff/fogs.toml driver --corner CORNER --out FOLDER``, which took 36, 32 and 36 s of CPU time at typical, slow and fast.

===============================================  ==========================  ==============  ==============  ==============
Figure                                           Printed as                  Typical         Slow            Fast
===============================================  ==========================  ==============  ==============  ==============
clock to crossing, unary, D rising (ps)          delay_unary_rise_ps         160.2           242.5           110.5
clock to crossing, unary, D falling (ps)         delay_unary_fall_ps         161.3           244.8           110.9
skew between elements (ps)                       skew_ps                     8.34            5.14            8.78
CKN rise to CK fall (ps)                         clock_split_ps              33.3            47.8            25.9
highest crossing (fraction of DVDD)              crossing_max_fraction       0.183           0.168           0.207
lowest crossing (V)                              crossing_min_v              0.164           0.151           0.175
rising gate line, 10 to 90 % (ps)                gate_rise_time_ps           354             620             206
gate lines beyond 10 % of DVDD                   gate_faults                 0               0               0
DVDD power, every element toggling (mW)          dvdd_power_mw               0.297           0.243           0.360
CLK input, charge per edge over DVDD (fF)        clk_input_ff                75.9            71.6            80.4
===============================================  ==========================  ==============  ==============  ==============

Against run N the unary delays moved by 0.5 ps at most and the CKN-to-CK split by 0.6 ps at most, and the CLK input grew by 1.4 to 1.7 fF, the gates of the latch's clock inverter and pass gate. In power-down with CLK running, the DVDD current of the whole circuit is 0.8 to 0.9 uA at the three corners (fogs_bias, Power-down), so the clock gate and the held flip-flops draw no more than that.

Output resistance
-----------------

The static testbenches drive the switch gates at 0 V and DVDD through these resistances, and fogs/driver.py holds the typical ones. The testbench measures them before its transient, at the DC operating point with CLK low. Every gate line carries a voltage-controlled current source that is open while its control is at 0 V. One DC sweep pushes up to 400 uA into every line and a second draws up to 40 uA out of it, and the resistance is 50 mV over the current at which a line has moved 50 mV off its rail. No .ic acts in a DC sweep, so each latch holds whichever state the solver finds. The two drivers of an element are equal, so the low line of a pair gives the pull-down and its high line the pull-up in either state. The unary figure is the largest of T1 to T15.

=======  ==============================  ===========  ===========  =========
Element  Printed as                      Typical (T)  Slow (S)     Fast (F)
=======  ==============================  ===========  ===========  =========
T1..T15  rdown_unary_ohm, rup_unary_ohm  312, 3793    477, 5648    245, 2492
B3       rdown_b3_ohm, rup_b3_ohm        551, 5627    850, 8533    429, 3669
B2       rdown_b2_ohm, rup_b2_ohm        733, 6814    1137, 10536  568, 4409
B1       rdown_b1_ohm, rup_b1_ohm        875, 7581    1363, 11975  675, 4868
B0       rdown_b0_ohm, rup_b0_ohm        1003, 7900   1568, 12687  771, 5046
=======  ==============================  ===========  ===========  =========

Each entry is the pull-down and then the pull-up resistance in ohm.

Timing margins
--------------

Runs M1 to M4 move the data edge with the parameter tdata. The data settle 2.5 ns less tdata before the falling CLK edge, both taken at their 50 % points.

==================================================  ===  ==========================================================
Case                                                Run  Result
==================================================  ===  ==========================================================
data settled 0.20 ns before the falling edge, slow  M1   unary crossing 4.4 ps later on rising data, 0.7 ps later
                                                         on falling data
data settled 0.15 ns before the falling edge, slow  M2   22.3 ps later on rising data, 1.6 ps later on falling data
data settled 0.08 ns before the falling edge, slow  M3   rising data missed, no pair crosses at the measured
                                                         edges, and the testbench stops with failed measures
data changed 0.15 ns after the rising edge, fast    M4   gate lines unchanged while CLK is high (off_rail_pct
                                                         0.069 %), delays within 0.1 ps of run F
==================================================  ===  ==========================================================

In M3 the master node starts to follow the rising data and falls back after the edge, while falling data is still taken, so every element stays off. This was seen in a diagnostic copy of the testbench that printed the master and slave nodes of T1, which is not kept. The data must therefore settle 0.2 ns before the falling edge at the slow corner, which leaves the encoder 2.3 ns after the rising edge.

Corner crossings
----------------

The crossings of the specified ranges that the Corner crossings document records were run on this block too, and the runs carry the names that they have there. All gate_faults and latch_errors are 0.

===============================  ======================  ===  ==============  =========  ======================
Crossing                         Corner                  Run  Clock to        Skew (ps)  Crossings (fraction of
                                                              crossing (ps)              DVDD)
===============================  ======================  ===  ==============  =========  ======================
slow and cold                    ss, -40 C, 1.08 V       C1   231.4 to 239.8  6.25       0.156 to 0.176
fast and hot, low supply         ff, 125 C, 1.08 V       C4   143.9 to 150.2  5.78       0.153 to 0.198
fast and hot                     ff, 125 C, 1.32 V       C5   106.3 to 110.0  3.56       0.148 to 0.199
slow transistors, fast passives  ss, 125 C, 1.08 V, bcs  C3   219.2 to 227.2  6.44       0.154 to 0.172
fast transistors, slow passives  ff, -40 C, 1.32 V, wcs  C3   107.0 to 109.6  2.23       0.147 to 0.203
===============================  ======================  ===  ==============  =========  ======================
