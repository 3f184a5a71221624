fogs_bias
=========

fogs_bias generates the two gate voltages of the current-source array from the 50 uA reference current. It is a wide-swing (Sooch) cascode PMOS current mirror. VBP drives the gates of the unit current sources and VBC the gates of their cascodes. Both lines are decoupled to AVDD by cap_cmim capacitors. The block is one hand-written subcircuit in spice/fogs_bias.spice and uses sg13_hv_pmos, sg13_hv_nmos and cap_cmim only.

Topology
--------

The reference branch is a copy of one array unit scaled by 3.1875 (50 uA over 15.686 uA). Its current source xcs has 3.1875 unit widths at the unit length, and its cascode xcc is the array cascode scaled by the same ratio with its gate on VBC. The drain of xcc is VBP, so xcs sets its own gate voltage through the cascode (the Sooch connection). Because xcs sees the same source-drain voltage as every array unit, each unit carries IREF / 3.1875.

IREF is drawn out of VBP through the diode-connected hv NMOS xls into the IREF pin. A subcircuit cannot join two ports without an element between them, and none of the block's device types can act as a short, so the pin sits one NMOS gate-source drop below VBP. In normal operation xls carries exactly IREF and has no effect on VBP. At power-up it keeps VBP at least a gate drop above the pin, which limits the gate-source voltage of the array when the reference cascode is still off. The outside current sink must work with the pin at 0.75 V (slow corner) and must tolerate up to about 2.8 V while the block waits for IREF.

VBC is the gate-drain node of the diode xdio, which is fed by a copy of IREF. The copy transistor xcopy has the size of xcs and its gate on VBP, and it has no cascode, so it conducts as soon as VBP falls, whatever VBC does (Design review of the architecture, R7). The hv NMOS mirror xnd and xnm returns this current and sinks it from VBC.

xdio is sized for the target source-drain voltage of the unit current source, with the cascode's body effect included (Design review of the architecture, R9). Its W/L is 1/7 of the unit W/L for each unit of current. With the PSP saturation voltage of the kit, this size gives the source and the cascode equal margins at the slow corner with the switch source node at 0.9 V, where the headroom is smallest. A smaller margin on the source would only trade output resistance of one device for the other. At this size the reference cascode xcc runs at the edge of saturation (slightly below it at slow), which moves the full-scale current by 0.02 % against a diode large enough to keep it saturated.

The start-up pull-down keeps VBC away from AVDD while no IREF flows. Two long diode-connected PMOS devices (xku1, xku2) feed about 1 to 5 uA into the NMOS diode xkd on node kick, and xst mirrors that current twenty times from VBC. Once the copy branch conducts, xkoff pulls kick to about 20 mV and xst turns off. The pull-up is split over two devices so that neither sees more than half of AVDD across its gate.

Ports
-----

======  =========  ======================================================
Port    Direction  Function
======  =========  ======================================================
AVDD    supply     3.0 to 3.6 V
VSS     ground     0 V
IREF    input      50 uA drawn out of the pin by an outside sink
VBP     output     gate line of the unit current sources
VBC     output     gate line of the unit cascodes
======  =========  ======================================================

Devices
-------

The kit computes the junction areas from W and ng, so the netlist leaves as and ad at zero.

======  ============  ======================  ============================================================
Device  Type          Size                    Reason
======  ============  ======================  ============================================================
xcs     sg13_hv_pmos  12.37u / 1.27u, ng=3    3.1875 unit widths at the unit length, fingers near 3.88 um
xcc     sg13_hv_pmos  12.37u / 0.5u, ng=3     array cascode scaled by 3.1875
xls     sg13_hv_nmos  40u / 1u, ng=4          wide, so the IREF pin stays at 0.75 V or more
xcopy   sg13_hv_pmos  12.37u / 1.27u, ng=3    same as xcs, so the copy carries about IREF
xnd     sg13_hv_nmos  16u / 1u, ng=2          low overdrive, so xnm stays saturated with VBC at 0.46 V
xnm     sg13_hv_nmos  16u / 1u, ng=2          matched to xnd
xdio    sg13_hv_pmos  2.8u / 2u               1/7 of the unit W/L per unit current, equal margins at slow
xku1    sg13_hv_pmos  1u / 5u                 long, 1.6 to 4.8 uA of pull-up
xku2    sg13_hv_pmos  1u / 5u                 second half of the pull-up stack
xkd     sg13_hv_nmos  1u / 2u                 reference of the xst mirror
xkoff   sg13_hv_nmos  4u / 1u                 sinks over twice the pull-up current once the copy conducts
xst     sg13_hv_nmos  20u / 2u                twenty times xkd, 12 to 36 uA from VBC while IREF is absent
xdbp    cap_cmim      52u x 52u               4 pF from VBP to AVDD
xdbc    cap_cmim      45u x 45u               3 pF from VBC to AVDD
======  ============  ======================  ============================================================

Every hv PMOS has L of 0.5 um or more and every hv NMOS has L of 1 um or more. In steady state the largest gate-source voltage is that of xdio, 2.6 V for the ss process at 125 C with AVDD at 3.6 V.

Operating point
---------------

The values below are the converged operating point of the startup testbench, with the bench's NMOS mirror as the IREF sink. The bias current counts everything that the block draws from AVDD except IREF itself.

==================  ========  ========  ========
Quantity            Typical   Slow      Fast
==================  ========  ========  ========
VBP (V)             2.065     1.711     2.432
VBC (V)             1.000     0.464     1.487
IREF pin (V)        1.054     0.756     1.393
bias current (uA)   104.0     99.2      108.9
==================  ========  ========  ========

The margins are taken on a monitor unit in the testbench. It is one array unit (3.88u / 1.27u source, 3.88u / 0.5u cascode) biased from VBP and VBC, with its cascode drain held at 0.9 V, the highest switch source voltage. The margin is the source-drain voltage less the saturation voltage (vdss) that the kit's PSP model reports. The array's own units carry the same source margin, and their cascodes see a lower drain voltage and so a larger margin.

Start-up
--------

While AVDD is present without IREF, VBP follows AVDD through its capacitor and the array is off. The start-up pull-down then holds VBC 1.5 to 1.8 V below AVDD, so the reference cascode is biased before any current arrives. When the sink turns on, VBP falls through xls until xcs carries IREF, the copy branch conducts and kick falls, which turns xst off.

When IREF is present before AVDD, both gate lines rise with AVDD through their capacitors. The sink pulls VBP down through xls, the uncascoded copy pulls VBC down through the NMOS mirror, and the loop settles. In this order the output current overshoots to at most 6.3 mA before it settles, and the source-gate voltage of the array stays below 1.5 V.

Measured figures
----------------

All figures come from the schematic (fogs_bias, fogs_array and fogs_switch at transistor level) with the testbench benches/startup.sp. It powers bias, array and switches at code 255, with the switch gates driven through 2 kohm and each output into 75 ohm and 2 pF. It runs four orders with 0.3 us ramps, AVDD before DVDD and DVDD before AVDD, each with IREF before and after AVDD. The last supply is final at 1.2 us, and the load current is compared with the converged operating point of the same corner. Each run was made with ``signoff sim signoff/fogs.toml startup --corner CORNER`` (typical, slow, fast), which takes about 30 s of CPU time at every corner.

=========================  ========  ========  ========  ===========
Figure                     Typical   Slow      Fast      Limit
=========================  ========  ========  ========  ===========
startup.time_us            0.249     0.351     0.161     5 at most
startup.hv_vgs_max_v       2.34      2.55      2.16      3.3 at most
startup.lv_max_v           1.19      1.07      1.31      1.65 at most
startup.bias_ua            104.0     99.2      108.9     200 at most
startup.source_margin_v    0.582     0.651     0.538     0.2 at least
startup.cascode_margin_v   1.153     0.657     1.580     0.2 at least
=========================  ========  ========  ========  ===========

startup.time_us runs from the last supply reaching its final value to the last instant at which the IOUTP load current is outside 1 % of full scale. A run that ends outside the band prints 99. startup.hv_vgs_max_v covers every device of fogs_bias and the cascodes of six array cells (q01pp, q07mp, q10pm, q15mm, b3pp1, b0mp). startup.lv_max_v covers gate to source and drain to source of all 38 switches, and their gates, sources and drains against their wells on DVDD. startup.dvdd_reverse_ma is the largest current into DVDD, which the switch sources push through their wells while DVDD is below them. The table above was measured while the switch wells sat on their common sources, and the present switches are recorded in the corner crossings document (Switch saturation).
