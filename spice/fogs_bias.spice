* fogs_bias: wide-swing Sooch cascode mirror with power-down
.subckt fogs_bias AVDD DVDD VSS IREF PD VBP VBC

* reference branch
* 3.1875 unit widths at the unit length, fingers close to the unit width
xcs nref VBP AVDD AVDD sg13_hv_pmos w=12.37u l=1.27u ng=3
* the array cascode scaled by 3.1875, drain on VBP (sooch connection)
xcc VBP VBC nref AVDD sg13_hv_pmos w=12.37u l=0.5u ng=3
* iref leaves through a diode because two ports cannot share VBP
* wide, so the pin stays at 0.74 V at the slow corner
xls VBP VBP nls VSS sg13_hv_nmos w=40u l=1u ng=4
* cuts the branch from the pin in power-down, 10 mV at 50 uA
xcut nls pass IREF VSS sg13_hv_nmos w=20u l=0.6u ng=2

* uncascoded copy of iref
* same device as xcs
xcopy copydrain VBP AVDD AVDD sg13_hv_pmos w=12.37u l=1.27u ng=3
* keeps ncopy, held at VSS by xnd in power-down, off the drain of xcopy
* own well and wide, so the drain of xcopy stays below 2.4 V at slow
xcp ncopy guard copydrain copydrain sg13_hv_pmos w=40u l=0.5u ng=4
* low overdrive, so xnm stays saturated with VBC at 0.46 V
xnd ncopy ncopy VSS VSS sg13_hv_nmos w=16u l=1u ng=2
xnm VBC ncopy VSS VSS sg13_hv_nmos w=16u l=1u ng=2
* end the copy at once in power-down, so xnm draws no AVDD current through xdio while VBC rises
xnk ncopy PD VSS VSS sg13_hv_nmos w=1u l=0.6u
* same, while DVDD is absent
xnkd ncopy dead VSS VSS sg13_hv_nmos w=1u l=0.6u

* cascode gate diode
* 1/7 of the unit W/L per unit current, equal source and cascode margins at slow
xdio VBC VBC AVDD AVDD sg13_hv_pmos w=2.8u l=2u

* power-down level of VBC
* replica of xdio, one xdio drop below AVDD at the current of xcq
xcr cascref cascref AVDD AVDD sg13_hv_pmos w=2.8u l=2u
* matched to xcl at the same current and the same body bias
xcm clamp clamp cascref AVDD sg13_hv_pmos w=4u l=1u
* a third of xgn2, about 0.1 uA at 3.6 V
xcq clamp nguard VSS VSS sg13_hv_nmos w=1.25u l=2u
* pulls VBC down to cascref, where xdio carries the current of xcq; off while running, with VBC
* more than a volt below cascref
xcl VSS clamp VBC AVDD sg13_hv_pmos w=4u l=1u
* 0.25 pF holds clamp low while AVDD ramps, before xcq conducts, so xcl keeps VBC off AVDD
xdcl clamp VSS cap_cmim w=13u l=13u

* start-up pull-down
* opens the chain in power-down, 20 mV at 4.8 uA
xkb ntop sleep AVDD AVDD sg13_hv_pmos w=1u l=0.5u
* two long diodes share AVDD, 1.6 to 4.8 uA
xku1 nku nku ntop AVDD sg13_hv_pmos w=1u l=5u
xku2 kick kick nku nku sg13_hv_pmos w=1u l=5u
* xst mirrors xkd twenty times
xkd kick kick VSS VSS sg13_hv_nmos w=1u l=2u
* sinks over twice the pull-up current once the copy conducts
xkoff kick ncopy VSS VSS sg13_hv_nmos w=4u l=1u
xst VBC kick VSS VSS sg13_hv_nmos w=20u l=2u
* holds kick at VSS in power-down, so xst cannot sink from VBC against the pull-up
* small, no current flows once the chain is open
xkg kick PD VSS VSS sg13_hv_nmos w=1u l=0.6u
* same, while DVDD is absent
xkgd kick dead VSS VSS sg13_hv_nmos w=1u l=0.6u

* decoupling
* 4 pF
xdbp VBP AVDD cap_cmim w=52u l=52u
* 3 pF
xdbc VBC AVDD cap_cmim w=45u l=45u

* power-down switches
* VBP to AVDD, 1 to 2 mA at slow, so the array is off within four periods of the PD rise
xupp VBP release AVDD AVDD sg13_hv_pmos w=60u l=0.5u ng=6
* the outside sink would pull an open pin below VSS, 40 to 75 mV below it at 50 uA
xti IREF PD VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2
* same, while DVDD is absent
xtid IREF dead VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2

* release buffer
* pulls the 60 um of xupp gate to AVDD within a nanosecond of the sleep fall
xrp release sleep AVDD AVDD sg13_hv_pmos w=2u l=0.5u
* own well on release, so no body effect raises its low level and the pull-ups get 2 V of drive
xrs release shield lowr release sg13_hv_pmos w=4u l=0.5u
* keeps lowr, at AVDD while running, off the drains of xrn and xrnd
* six times xrn, because guard is near 1 V at 125 C
xrg lowr guard footr VSS sg13_hv_nmos w=24u l=0.6u ng=2
* twice xrp, so release falls at once although sleep rises later
xrn footr PD VSS VSS sg13_hv_nmos w=4u l=0.6u
* same, while DVDD is absent
xrnd footr dead VSS VSS sg13_hv_nmos w=4u l=0.6u

* gate of xcut
* charges pass within a few nanoseconds
xyp npass sleep AVDD AVDD sg13_hv_pmos w=1u l=0.5u
* drops a threshold, so pass stays within 3.3 V of the pin while the pin is still low at wake-up
xyd pass pass npass AVDD sg13_hv_pmos w=1u l=0.5u
* small, pass has a few fF
xyn pass PD VSS VSS sg13_hv_nmos w=1u l=0.6u
* same, while DVDD is absent
xynd pass dead VSS VSS sg13_hv_nmos w=1u l=0.6u
* a few nA through xyd while running, so pass is set by a current and not by leakage,
* which left the dc solution wandering by 0.2 mV from point to point at fast
xyl1 nyl1 nyl1 pass pass sg13_hv_pmos w=0.5u l=10u
xyl2 nyl2 nyl2 nyl1 nyl1 sg13_hv_pmos w=0.5u l=10u
xyl3 VSS VSS nyl2 nyl2 sg13_hv_pmos w=0.5u l=10u

* level shifter, DVDD to AVDD
* hv inverter on DVDD, drives xlnb alone
xip pd_b PD DVDD DVDD sg13_hv_pmos w=1u l=0.5u
xin pd_b PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
* cross-coupled pair, each at most a third of its pull-down at DVDD 1.08 V and -40 C
xlsa wake sleep AVDD AVDD sg13_hv_pmos w=1u l=1u
* raises sleep and its four gates, so twice xlsa
xlsb sleep wake AVDD AVDD sg13_hv_pmos w=2u l=1u
* gates on shield stop the low side one threshold above shield, so no gate sees all of AVDD
xlpa wake shield lowa AVDD sg13_hv_pmos w=4u l=0.5u
* twice xlpa, it carries the pull-down of the stronger side
xlpb sleep shield lowb AVDD sg13_hv_pmos w=8u l=0.5u
* keep lowa and lowb, at AVDD on the high side, off the pull-downs
* three times their pull-downs, because guard gives them less drive than DVDD at 125 C
xlga lowa guard foota VSS sg13_hv_nmos w=12u l=0.6u
* on guardb, which is DVDD while DVDD is up; with guard alone, the dc operating point at -40 C
* fell back to a transient from zero, because guard collapses under gmin stepping and sleep is
* then resolved high
xlgb lowb guardb footb VSS sg13_hv_nmos w=24u l=0.6u
* pull-downs at a gate drive of DVDD
xlna foota PD VSS VSS sg13_hv_nmos w=4u l=0.6u
* same, while DVDD is absent
xlnd foota dead VSS VSS sg13_hv_nmos w=4u l=0.6u
* three times xlsb at DVDD 1.08 V and -40 C
xlnb footb pd_b VSS VSS sg13_hv_nmos w=8u l=0.6u

* shield reference, one nmos threshold above VSS
* three long diodes limit the branch to tens of nA
xsh1 nsh1 nsh1 AVDD AVDD sg13_hv_pmos w=0.5u l=10u
xsh2 nsh2 nsh2 nsh1 AVDD sg13_hv_pmos w=0.5u l=10u
xsh3 shield shield nsh2 AVDD sg13_hv_pmos w=0.5u l=10u
* long, so shield sits near its threshold, 0.39 to 0.54 V
xshd shield shield VSS VSS sg13_hv_nmos w=0.5u l=2u
* 1 pF to AVDD takes the gate charge of the shifter's edges, and lets shield follow an AVDD ramp
* from above, where xshd pulls it back fast
xdsh shield AVDD cap_cmim w=26u l=26u

* guard reference, two nmos thresholds above VSS, 1.0 to 1.5 V at 3.6 V
* one long diode, 0.1 to 0.4 uA; its gate area couples guard up with an AVDD ramp
xgu guard guard AVDD AVDD sg13_hv_pmos w=0.5u l=100u
xgn1 guard guard nguard VSS sg13_hv_nmos w=4u l=2u
xgn2 nguard nguard VSS VSS sg13_hv_nmos w=4u l=2u

* DVDD detector, dead follows guard while DVDD is below a PMOS threshold under guard
* own well on guard
xdq dead DVDD guard guard sg13_hv_pmos w=1u l=1u
* sinks xdq many times over once DVDD is up
xdn dead DVDD VSS VSS sg13_hv_nmos w=1u l=1u

* guardb, guard while DVDD is absent and DVDD once dead has fallen
* own well on guard, as xdq
xbq guardb DVDD guard guard sg13_hv_pmos w=1u l=1u
* own well on guardb, the higher side in both states
xbd guardb dead DVDD guardb sg13_hv_pmos w=2u l=0.5u
.ends fogs_bias
