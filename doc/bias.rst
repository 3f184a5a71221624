fogs_bias
=========

fogs_bias generates the two gate voltages of the current-source array from the 50 uA reference current. It is a wide-swing (Sooch) cascode PMOS current mirror. VBP drives the gates of the unit current sources and VBC the gates of their cascodes. Both lines are decoupled to AVDD by cap_cmim capacitors. While PD is high, or while DVDD is absent, the block pulls VBP to AVDD, holds VBC about half a volt below AVDD and draws well under 1 uA (Power-down). The block is one hand-written subcircuit in spice/fogs_bias.spice and uses sg13_hv_pmos, sg13_hv_nmos and cap_cmim only.

Topology
--------

===================  ==================================================  ============================================
Part                 Devices                                             Function
===================  ==================================================  ============================================
reference branch     xcs, xcc, xls, xcut                                 sets VBP from IREF, cut from the pin by xcut
copy branch          xcopy, xcp, xnd, xnm, xnk, xnkd                     sinks a copy of IREF from VBC
cascode gate diode   xdio                                                sets VBC
VBC clamp            xcr, xcm, xcq, xcl, xdcl                            holds VBC one xdio drop below AVDD while
                                                                         the copy branch is off
start-up pull-down   xkb, xku1, xku2, xkd, xkoff, xst, xkg, xkgd         pulls VBC down until the loop conducts
decoupling           xdbp, xdbc                                          VBP and VBC to AVDD
level shifter        xip, xin, xlsa, xlsb, xlpa, xlpb, xlga, xlgb,       PD from DVDD to AVDD as wake and sleep
                     xlna, xlnd, xlnb
shield reference     xsh1, xsh2, xsh3, xshd, xdsh                        gate of the PMOS protection devices
guard reference      xgu, xgn1, xgn2, xbq, xbd                           gate of the NMOS protection devices and of
                                                                         xcp, current of xcq
DVDD detector        xdq, xdn                                            dead, high while DVDD is absent
power-down switches  xupp, xrp, xrs, xrg, xrn, xrnd, xti, xtid,          VBP to AVDD, IREF pin to VSS, gate of xcut
                     xyp, xyd, xyn, xynd, xyl1 to xyl3
===================  ==================================================  ============================================

The reference branch is a copy of one array unit scaled by 3.1875 (50 uA over 15.686 uA). Its current source xcs has 3.1875 unit widths at the unit length, and its cascode xcc is the array cascode scaled by the same ratio with its gate on VBC. The drain of xcc is VBP, so xcs sets its own gate voltage through the cascode (the Sooch connection). Because xcs sees the same source-drain voltage as every array unit, each unit carries IREF / 3.1875.

IREF is drawn out of VBP through the diode-connected hv NMOS xls and the switch xcut into the IREF pin. A subcircuit cannot join two ports without an element between them, and none of the block's device types can act as a short, so the pin sits one NMOS gate-source drop below VBP, and about 10 mV lower for xcut. In normal operation xls carries exactly IREF and has no effect on VBP. At power-up it keeps VBP at least a gate drop above the pin, which limits the gate-source voltage of the array when the reference cascode is still off. The outside current sink must keep its current with the pin below 0.74 V, where slow transistors at -40 C put it, and must tolerate up to about 2.8 V while the block waits for IREF.

VBC is the gate-drain node of the diode xdio, which is fed by a copy of IREF. The copy transistor xcopy has the size of xcs and its gate on VBP, and it has no cascode, so it conducts as soon as VBP falls, whatever VBC does (Design review of the architecture, R7). Its current passes the protection device xcp, whose gate is on guard and never on VBC, and the hv NMOS mirror xnd and xnm returns it and sinks it from VBC. xcp sits in a well of its own, so the drain of xcopy stays at guard plus one PMOS gate drop (1.63 to 2.43 V at AVDD 3.6 V over the settled corners, 1.92 V at ss and 125 C), and xcopy stays saturated at the slow corner, where VBP is 1.71 V.

xdio is sized for the target source-drain voltage of the unit current source, with the cascode's body effect included (Design review of the architecture, R9). Its W/L is 1/7 of the unit W/L for each unit of current. With the PSP saturation voltage of the kit, this size gives the source and the cascode equal margins at the slow corner with the switch source node at 0.9 V, where the headroom is smallest. A smaller margin on the source would only trade output resistance of one device for the other. At this size the reference cascode xcc runs at the edge of saturation (slightly below it at slow), which moves the full-scale current by 0.02 % against a diode large enough to keep it saturated.

The start-up pull-down keeps VBC away from AVDD while no IREF flows. Two long diode-connected PMOS devices (xku1, xku2) feed through the switch xkb about 1 to 5 uA into the NMOS diode xkd on node kick, and xst mirrors that current twenty times from VBC. Once the copy branch conducts, xkoff pulls kick to about 20 mV and xst turns off. The pull-up is split over two devices so that neither sees more than half of AVDD across its gate.

Every gate stays within 3.3 V of both diffusions through stacked protection devices, because AVDD reaches 3.6 V and the process specification allows 3.3 V on the hv gate oxide. A PMOS protection device with its gate on shield (0.4 to 0.6 V) stops the node below it from falling more than one threshold above shield, and an NMOS protection device with its gate on guard (1.0 to 1.5 V) stops the node above an NMOS pull-down from rising more than one threshold below guard. Each path from an AVDD node to an NMOS pull-down therefore holds both: xrs and xrg above xrn and xrnd, xlpa and xlga above xlna and xlnd, and xlpb and xlgb above xlnb. xlgb has its gate on guardb, which xbq joins to guard while DVDD is absent and xbd joins to DVDD once dead has fallen. xlgb carries the pull-down of sleep while the block runs, and with its gate on guard alone the DC operating point at -40 C fell back to a transient from zero, because guard collapses under gmin stepping and the latch then resolves with sleep high. A PMOS protection device alone lets its lower node rise to AVDD whenever the pull-down below it is off, and the pull-down then has all of AVDD from gate to drain. The copy branch holds xcp between xcopy and ncopy for the same reason.

guard comes from the long PMOS diode xgu into the two NMOS diodes xgn1 and xgn2 and draws 0.1 to 0.4 uA from AVDD in every state. The gate area of xgu couples guard up while AVDD ramps, so guard crosses 0.9 V within 0.22 us of the start of a 0.3 us ramp, peaks below 2.1 V and settles within 1 us. shield cannot serve as the gate of the NMOS protection devices, because it lies below the hv NMOS threshold.

The VBC clamp defines VBC while the copy branch is off. xcr, a replica of xdio, and xcm carry the current of xcq (a third of the current of xgn2), and xcl, matched to xcm, pulls VBC down to the level of cascref, one xdio drop below AVDD. xdio then carries the current of xcq, about 0.1 uA. While the block runs, VBC lies more than a volt below cascref and xcl is off. The capacitor xdcl holds clamp near VSS while AVDD ramps, before xcq conducts, so xcl keeps VBC off AVDD through a power-up in power-down.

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
xls     sg13_hv_nmos  40u / 1u, ng=4          wide, so the IREF pin stays at 0.74 V at the slow corner
xcut    sg13_hv_nmos  20u / 0.6u, ng=2        cuts xls from the pin in power-down, 10 mV at 50 uA
xcopy   sg13_hv_pmos  12.37u / 1.27u, ng=3    same as xcs, so the copy carries about IREF
xcp     sg13_hv_pmos  40u / 0.5u, ng=4        protection of xcopy on guard, own well, drain of xcopy below 2.4 V
xnd     sg13_hv_nmos  16u / 1u, ng=2          low overdrive, so xnm stays saturated with VBC at 0.46 V
xnm     sg13_hv_nmos  16u / 1u, ng=2          matched to xnd
xnk     sg13_hv_nmos  1u / 0.6u               ncopy to VSS in power-down, so xnm stops at once
xnkd    sg13_hv_nmos  1u / 0.6u               same, while DVDD is absent
xdio    sg13_hv_pmos  2.8u / 2u               1/7 of the unit W/L per unit current, equal margins at slow
xcr     sg13_hv_pmos  2.8u / 2u               replica of xdio, sets cascref
xcm     sg13_hv_pmos  4u / 1u                 matched to xcl, sets clamp one drop below cascref
xcq     sg13_hv_nmos  1.25u / 2u              a third of xgn2, about 0.1 uA through xcr and xcm
xcl     sg13_hv_pmos  4u / 1u                 pulls VBC down to cascref, off while running
xdcl    cap_cmim      13u x 13u               0.25 pF, holds clamp low while AVDD ramps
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
xti     sg13_hv_nmos  8u / 0.6u, ng=2         IREF pin to VSS, 40 to 75 mV below VSS at 50 uA
xtid    sg13_hv_nmos  8u / 0.6u, ng=2         same, while DVDD is absent
xrp     sg13_hv_pmos  2u / 0.5u               release to AVDD within a nanosecond of the sleep fall
xrs     sg13_hv_pmos  4u / 0.5u               protection on shield, own well on release for a low low level
xrg     sg13_hv_nmos  24u / 0.6u, ng=2        protection on guard, six times xrn for its lower gate drive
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
xlga    sg13_hv_nmos  12u / 0.6u              protection on guard above xlna and xlnd, three times their width
xlgb    sg13_hv_nmos  24u / 0.6u              protection on guardb above xlnb, three times its width
xlna    sg13_hv_nmos  4u / 0.6u               pulls wake down at a gate drive of DVDD
xlnd    sg13_hv_nmos  4u / 0.6u               same, while DVDD is absent
xlnb    sg13_hv_nmos  8u / 0.6u               pulls sleep down, three times xlsb
xsh1-3  sg13_hv_pmos  0.5u / 10u              long diodes, tens of nA
xshd    sg13_hv_nmos  0.5u / 2u               shield one threshold above VSS, 0.39 to 0.54 V
xdsh    cap_cmim      26u x 26u               1 pF from shield to AVDD, takes the shifter's gate charge
xgu     sg13_hv_pmos  0.5u / 100u             long diode, 0.2 to 0.4 uA, couples guard up with AVDD
xgn1    sg13_hv_nmos  4u / 2u                 guard two thresholds above VSS
xgn2    sg13_hv_nmos  4u / 2u                 same, nguard is the gate of xcq
xdq     sg13_hv_pmos  1u / 1u                 dead to guard while DVDD is low, own well on guard
xdn     sg13_hv_nmos  1u / 1u                 pulls dead down once DVDD is up
xbq     sg13_hv_pmos  1u / 1u                 guardb to guard while DVDD is low, own well on guard
xbd     sg13_hv_pmos  2u / 0.5u               guardb to DVDD once dead is low, own well on guardb
======  ============  ======================  ============================================================

Every hv PMOS has L of 0.5 um or more and every hv NMOS has L of 0.6 um or more, the lengths for which the process specification gives 3.3 V of gate-source voltage. The limit is applied to the gate against both diffusions. The largest values in the settled states are AVDD less shield on the PMOS protection devices xrs, xlpa and xlpb (3.17 V at ff and 125 C), AVDD less release on xupp and xrp in power-down (3.20 V at fs and 125 C) and pass on xyn and xynd while running (3.16 V at ff and 125 C), all at AVDD 3.6 V (Settled states).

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

While AVDD is present without DVDD, the detector holds the block in power-down with VBP at AVDD and VBC at its clamp level (Power-down), and the start-up described here begins when DVDD arrives.

When IREF is present before AVDD, both gate lines rise with AVDD through their capacitors. The sink pulls VBP down through xls, the uncascoded copy pulls VBC down through the NMOS mirror, and the loop settles. In this order the output current overshoots to at most 6.3 mA before it settles, and the source-gate voltage of the array stays below 1.5 V.

Power-down
----------

The level shifter turns PD into two signals on the AVDD side without static current, wake (high in operation) and sleep (high in power-down). Its input side is the hv inverter xip, xin on DVDD, which gives pd_b. Its output side is the cross-coupled PMOS pair xlsa, xlsb, pulled down through the protection devices xlpa and xlpb. Their gates sit on shield, one NMOS threshold above VSS (0.39 to 0.54 V), so wake and sleep stop about one PMOS threshold above shield instead of at VSS. A swing from VSS to AVDD would put up to 3.6 V on the gates of the pair and of the switches, above the 3.3 V that the process specification allows (Design review of the architecture, P5). The protection gates cannot sit on DVDD, because DVDD may be absent while AVDD is up. shield comes from three long PMOS diodes into the NMOS diode xshd, and the 1 pF capacitor xdsh to AVDD holds it against the gate charge of the shifter's edges, which otherwise pulled it 0.3 V below VSS.

In power-down the block holds these states:

- release, a buffered copy of wake with a strong rise, drives xupp, which pulls VBP to AVDD, so every source of the array is off. Its protection device xrs sits in a well of its own, without body effect, so release falls to about 1 V within 40 ns of the PD rise and then creeps down to about shield, and xupp gets 2 V of drive or more.
- VBC is not pulled to AVDD. The element lines sit near VSS in power-down, so a cascode gate at AVDD would put the whole supply across its gate and drain, and VBC cannot go low either, because xdio would then conduct its running current and the unit sources would take the stress. xdio charges VBC up until the VBC clamp holds it, 0.47 to 0.77 V below AVDD at 3.6 V, with 58 to 94 nA through xdio (Settled states). The cascodes then have at most 3.13 V from gate to drain and the unit sources keep their drains, the nodes between source and cascode, within a few hundred mV of AVDD.
- sleep opens the start-up chain at xkb, and kick is held at VSS, so xst cannot sink from VBC against the pull-up (Design review of the architecture, P3).
- The IREF pin is tied to VSS through xti, because the outside sink would otherwise pull an open pin below VSS. The pin sits 40 to 75 mV below VSS with 50 uA drawn.
- pass, the gate of xcut, is at VSS, which cuts xls from the pin. In operation pass is raised through the diode xyd, so it stays a threshold below AVDD and within 3.3 V of the pin while the pin is still low after a wake-up. A chain of three long diodes draws a few nA through xyd, because with leakage alone the DC solution of pass wandered from point to point and stalled the DC sweeps of the linearity testbench (Design failures).

The DVDD detector holds the block in power-down while DVDD is absent, where both inputs of the shifter are low and its latch could hold either state. Its output dead is joined to guard through xdq, whose gate is on DVDD, and pulled down by xdn once DVDD is up, so dead follows guard while DVDD lies below one PMOS threshold under guard and draws nothing of its own. dead drives a second pull-down beside every device that PD drives (xlnd, xrnd, xkgd, xtid, xynd), so the bias never runs with the switch gates at 0 V while the switch wells sit on a dead DVDD. The shield and guard references and the VBC clamp together draw 0.3 to 0.5 uA at AVDD 3.6 V, in power-down and with DVDD absent alike.

The settled operating points of the block with the array and the switches at tt, 27 C and AVDD 3.6 V, with an NMOS mirror as the sink (Settled states), are:

======================  =========  ==========  ===========
Node (V)                Operation  Power-down  DVDD absent
======================  =========  ==========  ===========
VBP                     2.364      3.600       3.600
VBC                     1.283      2.951       2.951
IREF pin                1.291      0.000       0.000
wake                    3.600      1.319       1.319
sleep                   1.316      3.600       3.600
release                 3.600      0.546       0.546
pass                    3.003      0.000       0.000
shield                  0.517      0.517       0.517
guard                   1.309      1.309       1.309
dead                    0.000      0.000       1.309
drain of xcopy          2.104      1.224       1.224
AVDD current (uA)       4166       0.335       0.335
======================  =========  ==========  ===========

The AVDD current in operation includes the array's 4 mA and the 50 uA of IREF.

When PD falls, release rises within a few nanoseconds and lets VBP go. VBP then falls with IREF alone through xls, and VBC, which nothing holds, falls from its clamp level through xst and the copy branch, so VBC is released no later than VBP.

The testbench benches/powerdown.sp runs the whole circuit with the encoder acting (harness of fogs_dac), with IREF sunk by an NMOS mirror. It clocks two periods with PD low, so every flip-flop has latched code 90, then ten periods with PD high while CLK runs at 200 MHz and D toggles between 0 and 255 every period. PD falls while CLK is low with code 255 applied, the clock runs four more periods until 255 is latched, and CLK is then held low for 1.2 us while the bias settles. Its figures are:

- powerdown_current_ua, the mean of the AVDD and DVDD currents over the last six of the ten power-down periods, with both parts (powerdown_avdd_ua, powerdown_dvdd_ua). The first four periods hold the entry, where VBP is pulled up and the array current dies away.
- wake_up_us, from the PD fall at the pin to the last instant at which the IOUTP load current is outside 0.5 LSB of its final value, the mean over the last 20 ns. It prints 99 if the final value is more than 10 % from 4 mA or moved by more than 0.1 LSB over the last 120 ns.
- wake_overshoot_pct, the largest IOUTP load current after the PD fall against the final current.
- iref_min_v, the lowest voltage of the IREF pin over the run.
- hv_gate_run_v and hv_gate_powerdown_v, the largest voltage from the gate to either diffusion of every hv device of fogs_bias and fogs_array, outside and inside power-down, printed by fogs.oxide from the testbench's raw file.
- gate_faults, the gate pairs not within 10 % of their rails or not steering their code: 90 after the first falling edge in power-down and before PD falls, 255 after the last clock and at the end.

The parameter dvdd_absent=1 holds DVDD at 0 V for the whole run, and the testbench then prints the currents and the voltages alone. The encoder is RTL in the co-simulation and draws no current, so its power-down current is the flow's own figure.

Settled states
--------------

The settled states are DC operating points of fogs_bias, the extracted fogs_array and fogs_switch at AVDD 3.6 V and DVDD 1.32 V, with the switch gates at code 255 through 2 kohm, each output into 75 ohm and the 50 uA sink as an NMOS mirror. The table below was made with scratch decks at eleven process and temperature combinations, each state solved twice, once from starting values near AVDD and once near VSS on the element lines and the nodes between source and cascode. The testbench benches/settled.py makes the same operating points at the three corners of CI at -40 and 125 C (rows oxide_settled_hv and oxide_settled_lv). Power-down has PD at DVDD, and DVDD absent has DVDD and PD at 0 V. The gate figures are the largest voltage from the gate to either diffusion over every hv and every lv device of the three blocks.

=======  ======  ======  ========  =====  ======  ======  ======  =====
Process  T (C)   guard   VBC (V)   xdio   hv run  hv PD   hv off  lv
                 (V)     below     (nA)   (V)     (V)     (V)     (V)
=======  ======  ======  ========  =====  ======  ======  ======  =====
tt       27      1.309   0.649      70.0  3.083   3.083   3.083   1.32
tt       -40     1.441   0.730      74.2  3.050   3.050   3.050   1.32
tt       125     1.076   0.507      69.3  3.151   3.164   3.164   1.32
ss       -40     1.527   0.772      57.5  3.051   3.051   3.051   1.32
ss       125     1.156   0.544      57.6  3.137   3.147   3.147   1.32
ff       -40     1.349   0.688      93.8  3.060   3.060   3.060   1.32
ff       125     0.990   0.470      83.3  3.169   3.181   3.181   1.32
sf       -40     1.492   0.704      73.4  3.014   3.014   3.014   1.32
sf       125     1.126   0.481      68.9  3.137   3.133   3.133   1.32
fs       -40     1.387   0.757      75.0  3.087   3.087   3.087   1.32
fs       125     1.023   0.532      69.8  3.184   3.195   3.195   1.32
=======  ======  ======  ========  =====  ======  ======  ======  =====

Every operating point converged by Newton or gmin stepping, without source stepping or the transient fallback, and the two starts agree within 0.4 mV on the element lines, the nodes between source and cascode, ncopy and VBC. The largest gate figure is AVDD less shield on xrs, xlpa and xlpb while running and AVDD less release on xupp and xrp in power-down. The AVDD current of the three blocks in the settled power-down state is 0.27 to 0.45 uA.

A 10 us power-up with AVDD and IREF up, PD low and DVDD held at 0 V ends in power-down with 0.24, 0.15 and 0.44 uA from AVDD at typical, slow and fast, and at most 0.11 uA flows into DVDD. guard and dead cross 0.9 V 0.18 to 0.22 us after AVDD starts its 0.3 us ramp.

Measured figures
----------------

All figures come from the schematic of fogs_bias and fogs_switch and the extracted fogs_array with the testbench benches/startup.sp. It powers bias, array and switches at code 255, with the switch gates driven through 2 kohm and each output into 75 ohm and 2 pF. It runs four orders with 0.3 us ramps, AVDD before DVDD and DVDD before AVDD, each with IREF before and after AVDD, first with PD low and then with PD high from the DVDD ramp on. The last supply is final at 1.2 us. With PD low the load current is compared with the converged operating point of the same corner, and with PD high the run ends at 2 us. Each run was made with ``signoff sim signoff/fogs.toml startup --corner CORNER --out FOLDER`` (typical, slow, fast), before the testbench gained its DVDD-absent power-up and fogs.oxide; the gate figures are from the testbench as committed.

=========================  ========  ========  ========  ===========
Figure                     Typical   Slow      Fast      Limit
=========================  ========  ========  ========  ===========
startup.time_us            0.311     0.387     0.231     5 at most
startup.hv_gate_v          2.79      2.56      3.06      3.3 at most
startup.lv_gate_v          1.20      1.08      1.32      1.65 at most
AVDD, DVDD absent (uA)     0.24      0.15      0.44      10 at most
startup.powerdown_off_ua   0.70      0.87      0.70
startup.dvdd_reverse_ma    0.0060    0.0046    0.0064
startup.bias_ua            103.5     98.7      108.6     200 at most
startup.source_margin_v    0.578     0.647     0.534     0.2 at least
startup.cascode_margin_v   1.157     0.662     1.583     0.2 at least
IOUTP at the op (mA)       3.998     3.961     4.019
=========================  ========  ========  ========  ===========

startup.time_us runs from the last supply reaching its final value to the last instant at which the IOUTP load current is outside 1 % of full scale, over the runs with PD low. A run that ends outside the band prints 99. In the order with DVDD last the bias waits in power-down until DVDD is up, so that order takes as long as a wake-up. startup.hv_gate_v and startup.lv_gate_v are the largest voltage from the gate to either diffusion of every hv and every lv device of the three blocks over all nine power-ups, printed by fogs.oxide. startup.dvdd_absent_current_ua is the AVDD current over the last 0.2 us of a tenth power-up of 10 us with DVDD held at 0 V and PD low. startup.powerdown_off_ua is the larger of the IOUTP current and the mean bias current over the last 0.4 us of the runs with PD high. startup.dvdd_reverse_ma is the largest current into DVDD, which the switch sources push through their wells while DVDD is below them.

The gate against both diffusions of every hv and lv device of the three blocks, over the same eight power-ups at the fast corner (AVDD 3.6 V), stays at or below 3.06 V on hv devices (AVDD less shield on xrs, xlpa and xlpb) and 1.32 V on lv devices. VBC stays at least 0.7 V below AVDD once AVDD is up in the power-ups with PD high, held by the VBC clamp.

The powerdown testbench gave these figures, each from ``signoff sim signoff/fogs.toml powerdown --corner CORNER --out FOLDER``, first with an earlier copy of the testbench that entered from code 0 (wake_peak_ma and the currents), then with the testbench as committed (gate figures, 2.83, 2.61 and 3.08 V at typical, slow and fast, and the currents within 0.1 uA of the table). wake_peak_ma is the largest IOUTP load current after the PD fall.

==============================  ========  ========  ========  ===========
Figure                          Typical   Slow      Fast      Limit
==============================  ========  ========  ========  ===========
powerdown.wake_up_us            0.412     0.499     0.360     1 at most
powerdown.wake_peak_ma          4.013     4.012     4.013
powerdown.wake_overshoot_pct    0.15      0.14      0.11
powerdown.powerdown_current_ua  5.80      13.30     5.20      10 at most
powerdown.powerdown_avdd_ua     5.05      12.21     4.32
powerdown.powerdown_dvdd_ua     0.75      1.09      0.88
powerdown.gate_faults           0         0         0
==============================  ========  ========  ========  ===========

The power-down current is the mean over 20 to 50 ns after the PD rise, and at slow it includes the recharge of VBC through xdio, which lifts the cascode gates from 0.46 V to their clamp level over about 2 us, so the slow corner misses its limit of 10 uA. The AVDD current in the settled power-down state is 0.3 to 0.5 uA (Settled states). After the ten periods of power-down of the testbench the overshoot at wake-up is at most 0.15 %. After a longer power-down VBC starts one xdio drop below AVDD and reaches its running level after VBP, and the output overshoots full scale by more.

The runs at the corner crossings and with DVDD absent are recorded in the corner crossings document (Power-down).
