fogs_driver
===========

fogs_driver latches the thermometer and binary bits on the falling edge of CLK and drives the gate pairs of the 19 current switches in fogs_switch. Each element holds a static master-slave flip-flop of transmission-gate latches and two low-crossing drivers on DVDD. A driver pulls its gate line down fast and lets it rise slowly, so the gate pair of a switching element crosses between 0.15 and 0.21 DVDD and both switches conduct at the crossing. The block is the subcircuit fogs_driver in spice/fogs_driver.spice. Its 20 elements are instances of the subcircuit fogs_driver_element in the same file, and it uses sg13_lv_nmos and sg13_lv_pmos only, plus two kit wire loads (cparasitic) on the clock spine.

Topology
--------

The encoder changes T[15:1] and B[3:0] between 0.3 and 2.5 ns after the rising edge of CLK. The master latch of every element is open while CLK is high and its slave latch while CLK is low, so GP and GN change once per period, after the falling edge, and the encoder's delays and skew do not reach the switches (Design review of the architecture, R4). After the falling edge GP = not D and GN = D. A 1 therefore turns on the switch to IOUTP.

One clock buffer chain feeds all 20 elements. CKN comes from a single inverter on CLK and CK from two, so at the falling edge CKN rises first and CK falls about 30 ps later at typical. Each of the two nets carries 30 fF of estimated spine wire, with a branch of equal length to every element. Because the chain and the flip-flops are identical for all elements, the skew between elements comes from the output stages alone.

In the master, an input transmission gate writes node MASTER, and two inverters produce MASTER_N and MASTER_Q. A minimum keeper gate closes the loop from MASTER_Q while CK is low. Both inverter outputs are static when the slave opens. The slave has two transmission gates, one from MASTER_N to SLAVE_N and one from MASTER_Q to SLAVE, and a weak cross-coupled inverter pair that holds both nodes while CK is high. The NMOS of each slave gate is on CKN, so it opens first and pulls the falling slave node. The PMOS on CK and the keeper then pull the rising one.

GP is an inverter on SLAVE and GN an inverter on SLAVE_N, each with a pull-down about four times as wide as its pull-up. In a transition the falling gate line follows the rising slave node and falls from 90 to 10 % in about 50 ps at typical. The rising gate line starts from the falling slave node at about the same time but takes about 270 ps, so the pair crosses low and the two switches are never off together.

Every gate line carries its switch gate and the 10 fF wire load that fogs_core places between the blocks. The binary drivers are sized against that total, so they shrink much less than their switches, and every binary crossing stays within 6 ps of the unary one. All devices have the minimum length, which keeps the binary and unary stages tracking across process, supply and temperature. The sizes depend on that wire estimate. Without the 10 fF loads the binary elements cross up to 34 ps before the unary ones and B0 crosses at 0.39 DVDD at typical, so the binary drivers must be sized again whenever the estimate changes (a typical run as in Measured figures, with ``--wire 0 --step 10p`` added).

The 20th element is a dummy. Its input is tied to VSS, and its gate lines drive two PMOS gates of the unary switch size inside the block (source, drain and well on DVDD). It loads the clock like the others and never toggles.

Ports
-----

=============  =========  ======================================================
Port           Direction  Function
=============  =========  ======================================================
DVDD           supply     1.08 to 1.32 V
VSS            ground     0 V
CLK            input      sample clock, 200 MHz, about 74 fF at typical
T1 to T15      input      thermometer bits, about 7.6 fF each at typical
B0 to B3       input      binary bits, about 7.6 fF each at typical
GP1 to GP15    output     unary gates of the switches to IOUTP, not D
GPB0 to GPB3   output     binary gates of the switches to IOUTP, not D
GN1 to GN15    output     unary gates of the switches to IOUTN, D
GNB0 to GNB3   output     binary gates of the switches to IOUTN, D
=============  =========  ======================================================

Devices
-------

All lengths are 0.13 um. The kit computes the junction areas from W and ng, so the netlist leaves as and ad at zero. The block holds 408 MOSFETs, 20 in each element and 8 outside them.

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
T1..T15   8u, ng=4      2.2       0.5
B3        4u, ng=2      1.3       0.32
B2        2u            1         0.25
B1        1u            0.85      0.21
B0        0.5u          0.75      0.19
dummy     8u, ng=4      2.2       0.5
========  ============  ========  ========

Clock chain and dummy load:

======  =====  ==============  =======================================================
Device  Type   W (um)          Reason
======  =====  ==============  =======================================================
XCKNP   p      32, ng=4        CKN rise opens 20 slaves and charges the spine
XCKNN   n      3               CKN fall is not critical, small to limit the CLK load
XCBP    p      6, ng=2         fast rise of CLK_B, so CK falls soon after CKN rises
XCBN    n      2               predriver for CK
XCKN    n      10, ng=2        CK fall opens the slave PMOS gates
XCKP    p      4, ng=2         CK rise is not critical
XWCKN   wire   30 fF           CKN spine estimate
XWCK    wire   30 fF           CK spine estimate
XDLP    p      8, ng=4         dummy GP load, unary switch gate
XDLN    p      8, ng=4         dummy GN load, unary switch gate
======  =====  ==============  =======================================================

Testbench
---------

The figures below come from the schematic. The testbench instantiates fogs_driver once. CLK and the 19 data inputs are each driven through 50 ohm with 100 ps edges. CLK runs at 200 MHz with its first rising edge at 0.5 ns, and every data input toggles each cycle, 0.5 ns after the rising CLK edge. Each GP and GN line drives the gate of its sg13_lv_pmos switch (sizes as in fogs_switch) and a 10 fF cparasitic. The common source of each switch pair is fed by the element's current (15.686 uA per LSB, 16 LSB for a unary element) and the drains go to IOUTP and IOUTN, each 75 ohm to ground. The transient starts from the converged operating point (gmin stepping completes at every corner) and runs for 19 ns with gear integration and a 2 ps step. The falling edges at 3.05 and 8.05 ns are not measured. The figures are taken at the falling edges at 13.05 ns (D rises) and 18.05 ns (D falls), with CLK measured at the block's port. The decks are written by gen_tran.py and read by analyze.py, two scratch scripts that are not kept in the repository.

The corners are the project's. Typical is tt at 27 C with DVDD at 1.2 V. Slow is mos_ss, res_wcs and cap_wcs at 125 C with DVDD at 1.08 V. Fast is mos_ff, res_bcs and cap_bcs at -40 C with DVDD at 1.32 V.

Measured figures
----------------

Clock to crossing runs from CLK at 50 % of DVDD to the instant at which GP and GN of an element are equal. The skew is the spread of that delay over the 19 active elements on one edge, and the crossing voltage is the gate voltage at that instant.

================================================  ==============  ==============  ==============
Figure                                            Typical         Slow            Fast
================================================  ==============  ==============  ==============
clock to crossing, unary (ps)                     153.3, 154.5    232.1, 234.2    105.5, 106.0
clock to crossing, all elements (ps)              149.7 to 154.5  229.5 to 238.5  100.6 to 106.0
skew between elements (ps)                        3.9             7.8             5.1
highest crossing (V)                              0.221           0.182           0.273
highest crossing (fraction of DVDD)               0.184           0.168           0.207
lowest crossing (V)                               0.183           0.163           0.192
falling gate line at 10 % of DVDD (ps)            163             253             113
rising gate line at 99 % of DVDD (ps)             671             1159            407
rise of a switch common source at crossing (mV)   80              73              81
gate lines off their rails before an edge (%)     below 0.01      below 0.01      below 0.01
DVDD power, every element toggling (mW)           0.277           0.228           0.336
================================================  ==============  ==============  ==============

The two unary values are the rising and the falling data edge. The gate-line rows give the slowest line, timed from the falling CLK edge at 13.05 ns. The gate lines are checked 0.5 ns before each measured edge and 2 ns after the first one. The power is the mean over the two periods from 5.55 to 15.55 ns. Each row comes from one run per corner, made in the scratch folder with these commands (ss 1.08 and ff 1.32 in place of tt 1.2 for the other corners):

::

    python3 gen_tran.py tt 1.2 --step 2p --stop 19 --name final_tt --netlist spice/fogs_driver.spice
    ngspice -b final_tt.spice > final_tt.log
    python3 analyze.py final_tt 1.2

A run of the block alone takes about 2 minutes of CPU time at every corner. The input loads in the port table are the charge drawn per edge in a typical run, divided by DVDD.

Output resistance
-----------------

The static testbenches drive the switch gates at 0 V and DVDD through these resistances. They come from a DC sweep of the block at typical with CLK low and every input high. A .nodeset steers each latch to its state, because a latch left to the solver can settle at its metastable point (Design review of the architecture, R3). Each GP is swept from 0 to 50 mV and each GN from 1.15 to 1.2 V, and the resistance is 50 mV over the change in current (``ngspice -b rout_tt.spice``).

========  =================  ===============
Element   Pull-down (ohm)    Pull-up (ohm)
========  =================  ===============
T1..T15   312                3790
B3        551                5630
B2        733                6810
B1        875                7580
B0        1003               7900
========  =================  ===============

Timing margins
--------------

These runs use the same testbench with a 10 ps step, and the data delay changed where noted. The slow-and-cold and fast-and-hot cases are crossings of the specified ranges rather than project corners.

================================================  ======================  =====================================
Case                                              Corner                  Result
================================================  ======================  =====================================
data settled 0.20 ns before the falling edge      slow                    crossing 3 ps later
data settled 0.15 ns before the falling edge      slow                    crossing 18 ps later on rising data
data settled 0.08 ns before the falling edge      slow                    edge missed
data changed 0.15 ns after the rising edge        fast                    gate lines unchanged
slow and cold                                     ss, -40 C, 1.08 V       232.2 to 240.5 ps, skew 6.0 ps,
                                                                          crossing at most 0.177 DVDD
fast and hot, low supply                          ff, 125 C, 1.08 V       145.1 to 151.0 ps, skew 5.4 ps,
                                                                          crossing at most 0.202 DVDD
fast and hot                                      ff, 125 C, 1.32 V       107.6 to 111.5 ps, skew 3.9 ps,
                                                                          crossing at most 0.203 DVDD
================================================  ======================  =====================================

The data must therefore settle 0.2 ns before the falling edge at the slow corner, which leaves the encoder 2.3 ns after the rising edge. The commands were ``python3 gen_tran.py CORNER DVDD --tdata DELAY --step 10p --stop 19 --name NAME --netlist spice/fogs_driver.spice``, then ngspice and analyze.py as above, with DELAY the data delay after the rising edge in ns (2.3, 2.35, 2.42 and 0.15 for the first four rows, 0.5 for the others) and the corners sscold and ffhot using the slow and fast model sections at the stated temperature.
