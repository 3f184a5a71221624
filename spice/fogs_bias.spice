* fogs_bias: wide-swing Sooch cascode mirror
.subckt fogs_bias AVDD VSS IREF VBP VBC

* reference branch
* 3.1875 unit widths at the unit length, fingers close to the unit width
xcs nref VBP AVDD AVDD sg13_hv_pmos w=12.37u l=1.27u ng=3
* the array cascode scaled by 3.1875, drain on VBP (sooch connection)
xcc VBP VBC nref AVDD sg13_hv_pmos w=12.37u l=0.5u ng=3
* iref leaves through a diode because two ports cannot share VBP
* wide, so the pin stays at 0.75 V or more
xls VBP VBP IREF VSS sg13_hv_nmos w=40u l=1u ng=4

* uncascoded copy of iref
* same device as xcs
xcopy ncopy VBP AVDD AVDD sg13_hv_pmos w=12.37u l=1.27u ng=3
* low overdrive, so xnm stays saturated with VBC at 0.46 V
xnd ncopy ncopy VSS VSS sg13_hv_nmos w=16u l=1u ng=2
xnm VBC ncopy VSS VSS sg13_hv_nmos w=16u l=1u ng=2

* cascode gate diode
* 1/7 of the unit W/L per unit current, equal source and cascode margins at slow
xdio VBC VBC AVDD AVDD sg13_hv_pmos w=2.8u l=2u

* start-up pull-down
* two long diodes share AVDD, 1.6 to 4.8 uA
xku1 nku nku AVDD AVDD sg13_hv_pmos w=1u l=5u
xku2 kick kick nku nku sg13_hv_pmos w=1u l=5u
* xst mirrors xkd twenty times
xkd kick kick VSS VSS sg13_hv_nmos w=1u l=2u
* sinks over twice the pull-up current once the copy conducts
xkoff kick ncopy VSS VSS sg13_hv_nmos w=4u l=1u
xst VBC kick VSS VSS sg13_hv_nmos w=20u l=2u

* decoupling
* 4 pF
xdbp VBP AVDD cap_cmim w=52u l=52u
* 3 pF
xdbc VBC AVDD cap_cmim w=45u l=45u
.ends fogs_bias
