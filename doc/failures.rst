Design failures
===============

Each entry is a failure met while the first release was built, with its cause and its fix.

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

fogs_bias first joined its IREF port to VBP through the kit's Rparasitic element, which signoff refused because the kit has no subcircuit of that name. IREF now leaves VBP through a diode-connected hv NMOS, so the pin sits one gate-source drop below VBP (0.76 V at slow, 1.05 V at typical, 1.39 V at fast) and the outside sink must work from 0.75 V.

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
