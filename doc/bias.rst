fogs_bias
=========

fogs_bias generates the two gate voltages of the current-source array from the 50 uA reference current. It is a wide-swing (Sooch) cascode PMOS current mirror. VBP drives the gates of the unit current sources and VBC the gates of their cascodes. Both lines are decoupled to AVDD by cap_cmim capacitors. While PD is high, or while DVDD is absent, the block pulls both lines to AVDD and draws a few nA (Power-down). The block is one hand-written subcircuit in spice/fogs_bias.spice and uses sg13_hv_pmos, sg13_hv_nmos and cap_cmim only.

Topology
--------

===================  ==================================================  ============================================
Part                 Devices                                             Function
===================  ==================================================  ============================================
reference branch     xcs, xcc, xls, xcut                                 sets VBP from IREF, cut from the pin by xcut
copy branch          xcopy, xnd, xnm                                     sinks a copy of IREF from VBC
cascode gate diode   xdio                                                sets VBC
start-up pull-down   xkb, xku1, xku2, xkd, xkoff, xst, xkg, xkgd         pulls VBC down until the loop conducts
decoupling           xdbp, xdbc                                          VBP and VBC to AVDD
level shifter        xip, xin, xlsa, xlsb, xlpa, xlpb, xlna, xlnd, xlnb  PD from DVDD to AVDD as wake and sleep
shield reference     xsh1, xsh2, xsh3, xshd, xdsh                        gate of the shifter's protection devices
DVDD detector        xdp1, xdp2, xdp3, xdn, xdc1, xdc2, xdc3             dead, high while DVDD is absent
power-down switches  xupp, xupc, xrp, xrs, xrn, xrnd, xti, xtid,         gate lines to AVDD, IREF pin to VSS, gate of
                     xyp, xyd, xyn, xynd, xyl1 to xyl3                   xcut
===================  ==================================================  ============================================

The reference branch is a copy of one array unit scaled by 3.1875 (50 uA over 15.686 uA). Its current source xcs has 3.1875 unit widths at the unit length, and its cascode xcc is the array cascode scaled by the same ratio with its gate on VBC. The drain of xcc is VBP, so xcs sets its own gate voltage through the cascode (the Sooch connection). Because xcs sees the same source-drain voltage as every array unit, each unit carries IREF / 3.1875.

IREF is drawn out of VBP through the diode-connected hv NMOS xls and the switch xcut into the IREF pin. A subcircuit cannot join two ports without an element between them, and none of the block's device types can act as a short, so the pin sits one NMOS gate-source drop below VBP, and about 10 mV lower for xcut. In normal operation xls carries exactly IREF and has no effect on VBP. At power-up it keeps VBP at least a gate drop above the pin, which limits the gate-source voltage of the array when the reference cascode is still off. The outside current sink must work with the pin at 0.74 V (slow corner) and must tolerate up to about 2.8 V while the block waits for IREF.

VBC is the gate-drain node of the diode xdio, which is fed by a copy of IREF. The copy transistor xcopy has the size of xcs and its gate on VBP, and it has no cascode, so it conducts as soon as VBP falls, whatever VBC does (Design review of the architecture, R7). The hv NMOS mirror xnd and xnm returns this current and sinks it from VBC.

xdio is sized for the target source-drain voltage of the unit current source, with the cascode's body effect included (Design review of the architecture, R9). Its W/L is 1/7 of the unit W/L for each unit of current. With the PSP saturation voltage of the kit, this size gives the source and the cascode equal margins at the slow corner with the switch source node at 0.9 V, where the headroom is smallest. A smaller margin on the source would only trade output resistance of one device for the other. At this size the reference cascode xcc runs at the edge of saturation (slightly below it at slow), which moves the full-scale current by 0.02 % against a diode large enough to keep it saturated.

The start-up pull-down keeps VBC away from AVDD while no IREF flows. Two long diode-connected PMOS devices (xku1, xku2) feed through the switch xkb about 1 to 5 uA into the NMOS diode xkd on node kick, and xst mirrors that current twenty times from VBC. Once the copy branch conducts, xkoff pulls kick to about 20 mV and xst turns off. The pull-up is split over two devices so that neither sees more than half of AVDD across its gate.

Ports
-----

======  =========  ======================================================
Port    Direction  Function
======  =========  ======================================================
AVDD    supply     3.0 to 3.6 V
DVDD    supply     1.08 to 1.32 V, the level shifter's input side
VSS     ground     0 V
IREF    input      50 uA drawn out of the pin by an outside sink
PD      input      power-down, active high, DVDD levels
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
xls     sg13_hv_nmos  40u / 1u, ng=4          wide, so the IREF pin stays at 0.74 V or more
xcut    sg13_hv_nmos  20u / 0.6u, ng=2        cuts xls from the pin in power-down, 10 mV at 50 uA
xcopy   sg13_hv_pmos  12.37u / 1.27u, ng=3    same as xcs, so the copy carries about IREF
xnd     sg13_hv_nmos  16u / 1u, ng=2          low overdrive, so xnm stays saturated with VBC at 0.46 V
xnm     sg13_hv_nmos  16u / 1u, ng=2          matched to xnd
xdio    sg13_hv_pmos  2.8u / 2u               1/7 of the unit W/L per unit current, equal margins at slow
xkb     sg13_hv_pmos  1u / 0.5u               opens the pull-up in power-down, 20 mV at 4.8 uA
xku1    sg13_hv_pmos  1u / 5u                 long, 1.6 to 4.8 uA of pull-up
xku2    sg13_hv_pmos  1u / 5u                 second half of the pull-up stack
xkd     sg13_hv_nmos  1u / 2u                 reference of the xst mirror
xkoff   sg13_hv_nmos  4u / 1u                 sinks over twice the pull-up current once the copy conducts
xst     sg13_hv_nmos  20u / 2u                twenty times xkd, 12 to 36 uA from VBC while IREF is absent
xkg     sg13_hv_nmos  1u / 0.6u               holds kick at VSS in power-down, no current once xkb is open
xkgd    sg13_hv_nmos  1u / 0.6u               same, while DVDD is absent
xdbp    cap_cmim      52u x 52u               4 pF from VBP to AVDD
xdbc    cap_cmim      45u x 45u               3 pF from VBC to AVDD
xupp    sg13_hv_pmos  60u / 0.5u, ng=6        VBP to AVDD, 1 to 2 mA at slow, array off within four periods
xupc    sg13_hv_pmos  60u / 0.5u, ng=6        VBC to AVDD, the same
xti     sg13_hv_nmos  8u / 0.6u, ng=2         IREF pin to VSS, 40 to 75 mV below VSS at 50 uA
xtid    sg13_hv_nmos  8u / 0.6u, ng=2         same, while DVDD is absent
xrp     sg13_hv_pmos  2u / 0.5u               release to AVDD within a nanosecond of the sleep fall
xrs     sg13_hv_pmos  4u / 0.5u               protection on shield, own well on release for a low low level
xrn     sg13_hv_nmos  4u / 0.6u               twice xrp, so release falls before sleep has risen
xrnd    sg13_hv_nmos  4u / 0.6u               same, while DVDD is absent
xyp     sg13_hv_pmos  1u / 0.5u               charges pass
xyd     sg13_hv_pmos  1u / 0.5u               diode, keeps pass within 3.3 V of a low pin at wake-up
xyn     sg13_hv_nmos  1u / 0.6u               pass to VSS, a few fF
xynd    sg13_hv_nmos  1u / 0.6u               same, while DVDD is absent
xyl1-3  sg13_hv_pmos  0.5u / 10u each         diode chain, a few nA through xyd while running, so pass is not left to leakage
xip     sg13_hv_pmos  1u / 0.5u               pd_b on DVDD, drives xlnb alone
xin     sg13_hv_nmos  0.5u / 0.6u             same
xlsa    sg13_hv_pmos  1u / 1u                 latch, a third of its pull-down at DVDD 1.08 V and -40 C
xlsb    sg13_hv_pmos  2u / 1u                 latch, raises sleep and its four gates
xlpa    sg13_hv_pmos  4u / 0.5u               protection on shield, wake stops a threshold above it
xlpb    sg13_hv_pmos  8u / 0.5u               same for sleep, with the stronger pull-down
xlna    sg13_hv_nmos  4u / 0.6u               pulls wake down at a gate drive of DVDD
xlnd    sg13_hv_nmos  4u / 0.6u               same, while DVDD is absent
xlnb    sg13_hv_nmos  8u / 0.6u               pulls sleep down, three times xlsb
xsh1-3  sg13_hv_pmos  0.5u / 10u              long diodes, tens of nA
xshd    sg13_hv_nmos  0.5u / 2u               shield one threshold above VSS, 0.39 to 0.54 V
xdsh    cap_cmim      26u x 26u               1 pF from shield to AVDD, takes the shifter's gate charge
xdp1-3  sg13_hv_pmos  0.5u / 10u              detector pull-up, as the shield reference
xdn     sg13_hv_nmos  1u / 1u                 pulls dead down once DVDD is up
xdc1-3  sg13_hv_nmos  0.5u / 2u               hold dead at 1.1 to 1.4 V while DVDD is absent
======  ============  ======================  ============================================================

Every hv PMOS has L of 0.5 um or more and every hv NMOS has L of 0.6 um or more, the lengths for which the process specification gives 3.3 V of gate-source voltage. The largest gate-source voltages are those of the protection devices xlpa, xlpb and xrs, AVDD less shield, up to 3.11 V at the fast corner in the powerdown testbench, and of xupp and xupc in a long power-down, up to 3.18 V at ff, 125 C and 3.6 V in a DC operating point (corner crossings document, Power-down). The pull-downs xlna, xlnd and xlnb see up to AVDD from gate to drain while they are off. The process specification gives its limit for gate to source, and no gate-drain limit was checked.

Operating point
---------------

The values below are the converged operating point of the startup testbench with PD low, with the bench's NMOS mirror as the IREF sink (runs of Measured figures). The bias current counts everything that the block draws from AVDD except IREF itself.

==================  ========  ========  ========
Quantity            Typical   Slow      Fast
==================  ========  ========  ========
VBP (V)             2.065     1.711     2.432
VBC (V)             1.000     0.464     1.487
IREF pin (V)        1.046     0.745     1.387
bias current (uA)   103.9     99.1      108.8
==================  ========  ========  ========

The margins are taken on a monitor unit in the testbench. It is one array unit (3.88u / 1.27u source, 3.88u / 0.5u cascode) biased from VBP and VBC, with its cascode drain held at 0.9 V, the highest switch source voltage. The margin is the source-drain voltage less the saturation voltage (vdss) that the kit's PSP model reports. The array's own units carry the same source margin, and their cascodes see a lower drain voltage and so a larger margin.

Start-up
--------

While AVDD is present without IREF, VBP follows AVDD through its capacitor and the array is off. The start-up pull-down then holds VBC 1.5 to 1.8 V below AVDD, so the reference cascode is biased before any current arrives. When the sink turns on, VBP falls through xls until xcs carries IREF, the copy branch conducts and kick falls, which turns xst off.

While AVDD is present without DVDD, the detector holds the block in power-down with both gate lines at AVDD (Power-down), and the start-up described here begins when DVDD arrives.

When IREF is present before AVDD, both gate lines rise with AVDD through their capacitors. The sink pulls VBP down through xls, the uncascoded copy pulls VBC down through the NMOS mirror, and the loop settles. In this order the output current overshoots to at most 6.3 mA before it settles, and the source-gate voltage of the array stays below 1.5 V.

Power-down
----------

The level shifter turns PD into two signals on the AVDD side without static current, wake (high in operation) and sleep (high in power-down). Its input side is the hv inverter xip, xin on DVDD, which gives pd_b. Its output side is the cross-coupled PMOS pair xlsa, xlsb, pulled down through the protection devices xlpa and xlpb. Their gates sit on shield, one NMOS threshold above VSS (0.39 to 0.54 V), so wake and sleep stop about one PMOS threshold above shield instead of at VSS. A swing from VSS to AVDD would put up to 3.6 V on the gates of the pair and of the switches, above the 3.3 V that the process specification allows (Design review of the architecture, P5). The protection gates cannot sit on DVDD, because DVDD may be absent while AVDD is up. shield comes from three long PMOS diodes into the NMOS diode xshd, and the 1 pF capacitor xdsh to AVDD holds it against the gate charge of the shifter's edges, which otherwise pulled it 0.3 V below VSS.

In power-down the block holds these states:

- release, a buffered copy of wake with a strong rise, drives xupp and xupc, which pull VBP and VBC to AVDD, so every source and cascode of the array is off. Its protection device xrs sits in a well of its own, without body effect, so release falls to about 1 V within 40 ns of the PD rise and then creeps down to about shield, and the switches get 2 V of drive or more.
- sleep opens the start-up chain at xkb, and kick is held at VSS, so xst cannot sink from VBC against the pull-up (Design review of the architecture, P3).
- The IREF pin is tied to VSS through xti, because the outside sink would otherwise pull an open pin below VSS. The pin sits 40 to 75 mV below VSS with 50 uA drawn.
- pass, the gate of xcut, is at VSS, which cuts xls from the pin. In operation pass is raised through the diode xyd, so it stays a threshold below AVDD and within 3.3 V of the pin while the pin is still low after a wake-up. A chain of three long diodes draws a few nA through xyd, because with leakage alone the DC solution of pass wandered from point to point and stalled the DC sweeps of the linearity testbench (Design failures).

The DVDD detector holds the block in power-down while DVDD is absent, where both inputs of the shifter are low and its latch could hold either state. Its output dead is pulled up from AVDD by three long PMOS diodes, clamped at 1.1 to 1.4 V by three NMOS diodes, and pulled down by xdn once DVDD is up. dead drives a second pull-down beside every device that PD drives (xlnd, xrnd, xkgd, xtid, xynd), so the bias never runs with the switch gates at 0 V while the switch wells sit on a dead DVDD. dead falls below 0.3 V at DVDD 0.48, 0.37 and 0.54 V at typical, slow and fast, and the shifter leaves power-down at DVDD 0.66, 0.42 and 0.54 V. The shield reference and the detector together draw 2.4 to 6.8 nA with DVDD absent and 13 to 45 nA in power-down with DVDD up, from a DC sweep of DVDD on the block with the array (schematic, a scratch deck that is not kept).

The DC operating points of the block with the array at typical, with the startup testbench's NMOS mirror as the sink (a scratch deck that is not kept), are:

======================  =========  ==========  ===========
Node (V)                Operation  Power-down  DVDD absent
======================  =========  ==========  ===========
VBP                     2.065      3.300       3.300
VBC                     1.000      3.300       3.300
IREF pin                1.046      0.000       0.000
wake                    3.300      1.219       1.219
sleep                   1.215      3.300       3.300
release                 3.300      0.489       0.489
pass                    3.272      0.000       0.000
shield                  0.479      0.479       0.479
dead                    0.000      0.000       1.273
AVDD current (uA)       153.8      0.016       0.0024
======================  =========  ==========  ===========

The AVDD current in operation includes the 50 uA of IREF.

When PD falls, release rises within a few nanoseconds and lets the gate lines go. VBP then falls with IREF alone through xls, and VBC follows through xst and the copy branch, so the wake-up takes about as long as a power-up with IREF present.

The testbench benches/powerdown.sp runs the whole circuit with the encoder acting (harness of fogs_dac). It clocks two periods with PD low, so every flip-flop has latched code 0, then ten periods with PD high while CLK runs at 200 MHz and D toggles between 0 and 255 every period. PD falls while CLK is low with code 255 applied, the clock runs four more periods until 255 is latched, and CLK is then held low for 1.2 us while the bias settles. Its figures are:

- powerdown_current_ua, the mean of the AVDD and DVDD currents over the last six of the ten power-down periods, with both parts (powerdown_avdd_ua, powerdown_dvdd_ua). The first four periods hold the entry, where the gate lines are pulled up and the array current dies away.
- wake_up_us, from the PD fall at the pin to the last instant at which the IOUTP load current is outside 0.5 LSB of its final value, the mean over the last 20 ns. It prints 99 if the final value is more than 10 % from 4 mA or moved by more than 0.1 LSB over the last 120 ns.
- hv_vgs_run_v and hv_vgs_powerdown_v, the largest gate-source voltage of every hv device of fogs_bias, the array sources and six array cascodes, outside and inside power-down. The source is the diffusion that acts as source, the lower one of an NMOS and the higher one of a PMOS.
- gate_faults, the gate pairs not within 10 % of their rails before PD rises, before PD falls, after the last clock and at the end.

The parameter dvdd_absent=1 holds DVDD at 0 V for the whole run, and the testbench then prints the currents and the voltages alone. The encoder is RTL in the co-simulation and draws no current, so its power-down current is the flow's own figure.

Measured figures
----------------

All figures come from the schematic (fogs_bias, fogs_array and fogs_switch at transistor level) with the testbench benches/startup.sp. It powers bias, array and switches at code 255, with the switch gates driven through 2 kohm and each output into 75 ohm and 2 pF. It runs four orders with 0.3 us ramps, AVDD before DVDD and DVDD before AVDD, each with IREF before and after AVDD, first with PD low and then with PD high from the DVDD ramp on. The last supply is final at 1.2 us. With PD low the load current is compared with the converged operating point of the same corner, and with PD high the run ends at 2 us. Each run was made with ``signoff sim signoff/fogs.toml startup --corner CORNER --out FOLDER`` (typical, slow, fast) on the netlists with power-down, and took 93, 79 and 91 s of CPU time.

=========================  ========  ========  ========  ===========
Figure                     Typical   Slow      Fast      Limit
=========================  ========  ========  ========  ===========
startup.time_us            0.419     0.550     0.264     5 at most
startup.hv_vgs_max_v       2.78      2.55      3.05      3.3 at most
startup.lv_max_v           1.20      1.08      1.32      1.65 at most
startup.powerdown_off_ua   0.33      0.52      0.24
startup.dvdd_reverse_ma    0.0053    0.0041    0.0059
startup.bias_ua            103.9     99.1      108.8     200 at most
startup.source_margin_v    0.581     0.651     0.538     0.2 at least
startup.cascode_margin_v   1.153     0.658     1.580     0.2 at least
=========================  ========  ========  ========  ===========

startup.time_us runs from the last supply reaching its final value to the last instant at which the IOUTP load current is outside 1 % of full scale, over the runs with PD low. A run that ends outside the band prints 99. In the order with DVDD last the bias waits in power-down until DVDD is up, so that order takes as long as a wake-up. startup.hv_vgs_max_v covers every device of fogs_bias, the array sources and the cascodes of six array cells (q01pp, q07mp, q10pm, q15mm, b3pp1, b0mp), over all eight runs, with the gate taken against the diffusion that acts as source. The largest is that of the protection devices of the level shifter (Power-down). startup.lv_max_v covers gate to source and drain to source of all 38 switches, and their gates, sources and drains against their wells on DVDD. startup.powerdown_off_ua is the larger of the IOUTP current and the mean bias current over the last 0.4 us of the runs with PD high. startup.dvdd_reverse_ma is the largest current into DVDD, which the switch sources push through their wells while DVDD is below them.

The powerdown testbench gave these figures, each from ``signoff sim signoff/fogs.toml powerdown --corner CORNER --out FOLDER`` on the same netlists. A run took 139, 138 and 144 s of CPU time at typical, slow and fast (128 to 141 s at slow over four runs of the circuit, with the machine shared).

==============================  ========  ========  ========  ===========
Figure                          Typical   Slow      Fast      Limit
==============================  ========  ========  ========  ===========
powerdown.wake_up_us            0.564     0.696     0.462     1 at most
powerdown.powerdown_current_ua  3.75      6.21      3.14      10 at most
powerdown.powerdown_avdd_ua     2.95      5.28      2.21
powerdown.powerdown_dvdd_ua     0.80      0.93      0.94
powerdown.hv_vgs_run_v          2.85      2.65      3.10      3.3 at most
powerdown.hv_vgs_powerdown_v    2.88      2.67      3.11      3.3 at most
powerdown.gate_faults           0         0         0
==============================  ========  ========  ========  ===========

The AVDD part at slow is still falling at the end of the window, as the array's leakage dies away after the gate lines have reached AVDD. The runs at the corner crossings and with DVDD absent are recorded in the corner crossings document (Power-down).
