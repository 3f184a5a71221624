Design failures
===============

Each entry is a failure met while FOGS was built, with its cause and its fix.

Unary source 15 never switched in the static sweep
--------------------------------------------------

The 256-code sweep of the linearity testbench repeated codes 224 to 239 at codes 240 to 255. The gate of every element is a B-source of the swept code, and ngspice evaluated ``floor(v(code)/16+0.001)>=15`` as false where the floor was exactly 15, while ``>=14`` held at 14. The conditions now compare against half-integer thresholds (``> 14.5``) and offset every floor by a quarter of its step. tests/test_linearity_bench.py evaluates every element's condition in ngspice over all 256 codes in both orders.

Comparisons in control-language assignments wrote files
-------------------------------------------------------

In the step testbench ``let outside = abs(idiff - high) > 0.5*lsb`` redirected the output of ``let`` to a file named ``0.5*lsb``, so the settling time came out negative. ngspice reads ``>`` and ``<`` on a command line as redirection. Every testbench now uses ``gt``, ``lt`` and ``ge`` in control-language expressions.

Measures of .meas cards were not visible to the control block
-------------------------------------------------------------

Figures computed in ``.control`` from ``.meas`` results were empty, and every ``op`` or ``linearize`` opens a new plot in which the vectors of the previous one are not found. The testbenches now measure with the ``meas`` command after ``run``, carry values across ``linearize`` in shell variables, and the linearity testbench writes out its per-element loop rather than keeping a loop counter across ``op`` runs.

Settling read the switch current, not the load
----------------------------------------------

The first step testbench took the current through the sense sources, which includes the 2 pF load current, so it missed the output pole and gave 0.79 ns. Settling is now taken on the load voltage divided by 75 ohm (1.17 ns at typical).

Gradient probe failed at the slow corner
----------------------------------------

The check that 10 mV on the four quarter-cells of one unary source moves it by 3.3 % within 0.5 % failed at the slow corner, where the source moved by 2.67 %. At 125 C the unit runs at a larger overdrive for the same current, so its gm/Id is lower than the 3.3 /V of the 0.6 V design point. The check now holds the measured change to the change predicted by the same four devices' gm/Id in the same operating point, within 0.5 %. This still catches a shift lost on part of a source or applied with the wrong sign.

Reference pin and VBP could not share a net
-------------------------------------------

fogs_bias first joined its IREF port to VBP through the kit's Rparasitic element, which signoff refused because the kit has no subcircuit of that name. IREF now leaves VBP through a diode-connected hv NMOS, so the pin sits one gate-source drop below VBP (0.76 V at slow, 1.05 V at typical, 1.39 V at fast) and the outside sink must keep its current at the pin voltages given in the fogs_bias document (Topology).

Unary line capacitance differed by 40 %
---------------------------------------

In the first wiring of the drawn array the unary lines at the edge of each group of Metal3 column lines, Metal4 joiners and Metal5 trunks had one neighbour where the others had two, and their extracted capacitance was 40 % above the rest. AVDD shield lines now close every group on all three metals, so every unary line sees the same neighbours, and the 15 lines lie within 1.9 % of each other.

AVDD rails shared between slots widened the drop across the sources
-------------------------------------------------------------------

With a continuous Metal1 AVDD rail along each slot row, the current of a row flowed along the rail to the nearest stack, and the drop across the 255 sources was 0.075 mV at 4.12 mA. Each slot's rail now stops 0.26 um short of the next, so every source draws its current through its own stack to the TopMetal grid, and the spread is 0.017 mV against the budget of 0.2 mV.

The dummy ring alone did not meet the latch-up tap distance
-----------------------------------------------------------

The kit's latch-up rule LU.a allows 20 um from a P+ diffusion to an n-well tap, and the ring taps are up to 54 um from the centre of the 108 um grid. Every slot now has its own n-well tap at the end of its AVDD rail.

The mismatch summary reused the values of an earlier run
--------------------------------------------------------

``make montecarlo`` first left benches/montecarlo.py's seed table inside signoff's output folder, so the next run was refused ("holds files that signoff did not write"), the refusal was ignored because signoff sim exits 1 while the model rows are pending, and the summary rewrote the table from the old values under the new command line. The target now empties the folder before it runs signoff, so a refused run leaves no values and the summary fails on the missing seeds.

The encoder's gates were merged away by the SystemVerilog reader
----------------------------------------------------------------

With the flow's yosys-slang front end (SYNTH_HDL_FRONTEND = slang) the attribute keep_hierarchy on fogs_encoder_gate was dropped and every instance became a module of its own, so SYNTH_KEEP_MODULES named no module and synthesis stopped with "No such module: fogs_encoder_gate". The flow uses the default Verilog reader, which keeps the module, and fogs/flow.py fails unless each of the 19 outputs leaves through its own kept gate.

The co-simulated encoder ran only once per session
--------------------------------------------------

The function and step testbenches started with an explicit ``op``, as every clocked testbench did. With d_cosim the Icarus simulation then ran during the operating point and refused the transient ("This VVP simulation has already run and can not be reused"), which ran with every encoder output at 0. Both testbenches now run the transient alone, whose own operating point stops the run when it fails, and the rows function_encoder and step_encoder count every element that is not at the rails of its code at a latching edge.

An XSPICE device slowed the whole circuit
-----------------------------------------

Any XSPICE device lowers ngspice's truncation-error tolerance from 7 to 1 for the whole circuit, so the step testbench took 142 s instead of 98 s at the slow corner and the function testbench 540 s instead of 354 s. Both set ``xtrtol`` to 7, the value of every other testbench.

The linearity testbench crashed under the planted switch fault
--------------------------------------------------------------

With both switches of the 8 LSB pair drained onto IOUTP, B3 moves no differential current. The element self-check divided by that step and the 10 mV probe read the drained current as part of the probed source, so the testbench stopped before it printed the model's SFDR, and a crash is no catch. The self-check now divides by the element's share of the span, the probe subtracts IOUTP with every element off, and the model gives B3 no current, so the fault reaches the row sfdr (37.9 dBc at slow).

Two's complement woke up at mid-scale
-------------------------------------

The first encoder with the format pin inverted D[7] ahead of the gate that holds D in power-down. The held code was then 128 in two's complement, so the first code latched after power-down was mid-scale instead of 0. The sign bit is now inverted after its hold gate and masked by the same enable, and the encoder testbench checks the first code after exit in both formats.

The element currents took most of the linearity testbench
---------------------------------------------------------

Each of the 38 element operating points started from scratch with gmin stepping and took about 1.5 s of the slow corner's 99 s in ngspice. The elements alone are now the points of two DC sweeps of the solo index, which start each point from the last solution, and the whole run took 62 s on average in place of 121 s, with the same INL, DNL and gradient INL and model_inl within 4e-8 LSB on one netlist (Run time in the README).

The driver's clock gate never closed
------------------------------------

The enable latch of the driver's clock gate kept its state through a minimum-size keeper (0.15 um by 0.13 um), which overpowered the PMOS of its pass gate, so the enable stayed high and the clock chain ran on in power-down. The keeper is now 1 um long, and the pass gate writes it at every corner.

The gate-line pull-ups drew milliamperes in power-down
------------------------------------------------------

With pull-ups of 2 um on VBP and VBC, the 15 pF of array gates took about 250 ns to charge, and the mean AVDD current over the power-down periods came to about 1.6 mA. The pull-ups are now 60 um wide and driven by a buffer of their own (release), so both lines reach AVDD within a few periods.

The shield node of the level shifter was kicked below VSS
---------------------------------------------------------

The protection gates of the level shifter sit on shield, a node biased by a few nA. The shifter's edges coupled it to -0.3 V, which put 3.57 V across the protection devices at typical. A 1 pF cap_cmim from shield to AVDD now takes the charge of the edges.

The bias entered power-down slowly at the slow corner
-----------------------------------------------------

At slow, sleep rose slowly and release kept a high low level through body effect, so VBC took about 40 ns to reach AVDD and the power-down current read 17 to 30 uA. The shifter's pull-ups and pull-downs were made stronger, the buffer device xrs got a well of its own, and the VBC pull-up was widened.

The DVDD-absent run forward-biased the driver
---------------------------------------------

The first run with DVDD at 0 V kept PD at DVDD levels from the testbench's source, and the driver's clock-gate pass gate then forward-biased its wells into the dead DVDD, about 5 mA. The run with DVDD absent now holds PD and CLK at 0 V too, as a powered-down host would.

The bias's power-down logic stalled the DC sessions at typical and fast
----------------------------------------------------------------------

With the power-down logic in fogs_bias, an operating point of the linearity testbench from scratch took about 6000 Newton iterations through gmin stepping whenever an element was steered to IOUTP, against about 300 with every element on IOUTN, and the solo sweeps and the probe, which started from such states, took four times as long at typical and fast. pass, the gate of the reference cut, was charged through a diode that then carried femtoamperes, and its DC value wandered by 0.2 mV from one sweep point to the next. A three-diode chain now draws a few nA through that diode, and every analysis of the session starts from every element on IOUTN: the solo sweeps run down from every element off, and the probe reaches its element by a two-point sweep of the solo index. Without mismatch no point of the three corners falls back to gmin stepping since. A mirror of the shield reference into sleep and pull-downs on the detector's clamp were tried as well and made the slow corner worse, so they were not kept. ngspice's own aids did not help either: a shunt conductance on every node (rshunt of 1e10 and 1e12 ohm), a larger gmin, the KLU solver and a DC iteration limit of 200 or 1000 all made the session at typical slower. Starting values for the logic's nodes with .nodeset sped up the first operating point, but ngspice applies them again at the start of every later analysis, which then took thousands of iterations, so they were dropped. Some mismatch draws at typical still fall back to gmin and source stepping in their first operating point and a few sweep points, which costs up to three times the CPU time of a clean run; their element self-check stays below 2e-7 (run T8 of the README, Run time), and the row element_self_check holds every run to 1e-4.

The model's first latched code was unknown
------------------------------------------

The encoder's awake flag has no reset, so in the model's own testbenches the first code that the model registered was X. Every generated model testbench now starts with two periods of code 0, which clock the flag before the first measured code.

Every analysis of the linearity session started with gmin stepping
------------------------------------------------------------------

ngspice begins every operating point and DC sweep from junction initial values, and from there Newton does not converge on the array's source-cascode nodes together with VBP, VBC and the IREF pin, so each of the six analyses of a session cost as much as about 40 continued points at typical. A bisection of starting values on one draw at typical found the nodes: leaving out the 331 source-cascode nodes, or only VBP, VBC and IREF, brought gmin stepping back, while leaving out the bias's own internal nodes did not. Every state of the session is now one point of a single DC sweep of a step index, so a run starts from scratch once. The 10 mV probe is two points of the same sweep, driven by a node shift, because its own analysis fell through to a transient operating point at typical and read 2.7 nA off the true value. One draw at typical (sample 8) still falls back to a transient operating point at its first point, which is the all-off state and feeds no row.

The settled-state testbench did not converge from zero
------------------------------------------------------

At AVDD 3.6 V the running bias failed Newton, gmin stepping and source stepping from zero at ff and -40 C and at typical, and ngspice fell back to a transient from zero, which the testbench refuses. Starting values on VBP and VBC alone helped at one corner and not at the next. Every state is now solved at 27 C and carried to the corner's temperature as the second point of a temperature sweep, the low start holds VBP and VBC at mid-supply, and the two starts run in sessions of their own, so that every note of the simulator is read against the state that it belongs to.

The powerdown gate pairs were checked before the entry code had settled
-----------------------------------------------------------------------

With power-down entered from code 90 instead of 0, the gate pairs were first checked 0.5 ns before the PD rise, only 0.55 ns after the falling edge that latches the entry code, and at the slow corner the slow rising edge of the low-crossing drivers had not reached 90 % of DVDD (gate_faults 7). The first check is now 0.5 ns after the first falling edge in power-down, where a clock that is not gated would latch the encoder's code 0.

Power-down current at the slow corner
-------------------------------------

Once VBC is no longer pulled to AVDD in power-down, it rises from its running level (0.46 V at slow) to its clamp level one xdio drop below AVDD through xdio itself, which takes about 2 us at slow. The powerdown testbench averages the current over 20 to 50 ns after the PD rise, so the row powerdown_current holds that recharge. The settled power-down current is 0.27 to 0.45 uA from AVDD at every corner (settled operating points of fogs_bias). The attempts, each from ``signoff sim signoff/fogs.toml powerdown --corner slow`` on the bias of that attempt:

=======  ========================================================================================  ==============================
Attempt  Change                                                                                    powerdown_current at slow
=======  ========================================================================================  ==============================
1        VBC clamp, guard from a pA diode chain, NMOS protection, protection of xcopy              not run: guard came up too late
2, 3     a stiffer guard and an extra guard current while running                                  not run: the running operating point fell back to a transient at some corners
4        guard from one long PMOS diode, the committed topology without ncopy pull-down            11.81 uA
5        a fast NMOS lift of VBC at entry                                                          30.6 uA, the lift fought the clamp
6        larger NMOS protection devices, ncopy pull-down and the clamp capacitor                   9.96 uA, but the startup testbench stopped at fast on a failed operating point
7        guardb on the gate of xlgb (committed)                                                    13.30 uA, 13.21 uA in a second run
=======  ========================================================================================  ==============================

Charging VBC fast at entry would need a pull-up that stops short of the clamp level without a static current against it. The row stands on signoff/pending with 13.2 uA.

The level shifter entered power-down late at slow and -40 C
-----------------------------------------------------------

With NMOS protection stacked on every pull-down of the level shifter, PD at DVDD 1.08 V drives xlna with barely a threshold at ss and -40 C, and wake fell so slowly against xlsa that sleep rose 35 to 45 ns after the PD rise. The powerdown testbench at that crossing (Q1 of the corner crossings) read 3375 uA over the power-down window. A four times wider xlna, a three times wider xlga and xlsa at 2 um instead of 1 um brought Q1 to 14.7 uA, but with that shifter the startup testbench stopped at fast on a timestep too small at the sink's mirror node, the settled testbench fell back to a transient operating point at slow, and the power-down current at the slow corner of CI rose from 13.2 to 16.7 uA. The change was not kept, and the case stands on signoff/pending.
