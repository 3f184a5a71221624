* fogs_driver and fogs_switch slice that times every element for the model
* it needs cur_t1 .. cur_b3, the element currents in A, and cap_t1 .. cap_b3, the
* extracted capacitance of each element line in F

.csparam dvdd={dvdd}

* one fogs_switch fed with the element currents, each line loaded with its wiring
.subckt slice_switch AVDD DVDD GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10
+ GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10
+ GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3 OUTP OUTN
xswitch DVDD IU1 IU2 IU3 IU4 IU5 IU6 IU7 IU8 IU9 IU10 IU11 IU12 IU13 IU14 IU15 IB0 IB1 IB2 IB3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3
+ OUTP OUTN fogs_switch
iiiu1 AVDD IU1 {cur_t1}
iiiu2 AVDD IU2 {cur_t2}
iiiu3 AVDD IU3 {cur_t3}
iiiu4 AVDD IU4 {cur_t4}
iiiu5 AVDD IU5 {cur_t5}
iiiu6 AVDD IU6 {cur_t6}
iiiu7 AVDD IU7 {cur_t7}
iiiu8 AVDD IU8 {cur_t8}
iiiu9 AVDD IU9 {cur_t9}
iiiu10 AVDD IU10 {cur_t10}
iiiu11 AVDD IU11 {cur_t11}
iiiu12 AVDD IU12 {cur_t12}
iiiu13 AVDD IU13 {cur_t13}
iiiu14 AVDD IU14 {cur_t14}
iiiu15 AVDD IU15 {cur_t15}
iiib0 AVDD IB0 {cur_b0}
iiib1 AVDD IB1 {cur_b1}
iiib2 AVDD IB2 {cur_b2}
iiib3 AVDD IB3 {cur_b3}
cliu1 IU1 0 {cap_t1}
cliu2 IU2 0 {cap_t2}
cliu3 IU3 0 {cap_t3}
cliu4 IU4 0 {cap_t4}
cliu5 IU5 0 {cap_t5}
cliu6 IU6 0 {cap_t6}
cliu7 IU7 0 {cap_t7}
cliu8 IU8 0 {cap_t8}
cliu9 IU9 0 {cap_t9}
cliu10 IU10 0 {cap_t10}
cliu11 IU11 0 {cap_t11}
cliu12 IU12 0 {cap_t12}
cliu13 IU13 0 {cap_t13}
cliu14 IU14 0 {cap_t14}
cliu15 IU15 0 {cap_t15}
clib0 IB0 0 {cap_b0}
clib1 IB1 0 {cap_b1}
clib2 IB2 0 {cap_b2}
clib3 IB3 0 {cap_b3}
.ends

vd DVDD 0 {dvdd}
va AVDD 0 {vdd}

* clock and data through 50 ohm: CLK falls at 0.55, 5.55, 10.55 and 15.55 ns, and every
* input rises 0.5 ns after the CLK rise at 8.05 ns and falls 0.5 ns after the one at 13.05 ns
vclk clk_source 0 pulse({dvdd} 0 0.5n 0.1n 0.1n 2.4n 5n)
rclk clk_source CLK 50
vdata data_source 0 pulse(0 {dvdd} 8.5n 0.1n 0.1n 4.9n 20n)
rt1 data_source T1 50
rt2 data_source T2 50
rt3 data_source T3 50
rt4 data_source T4 50
rt5 data_source T5 50
rt6 data_source T6 50
rt7 data_source T7 50
rt8 data_source T8 50
rt9 data_source T9 50
rt10 data_source T10 50
rt11 data_source T11 50
rt12 data_source T12 50
rt13 data_source T13 50
rt14 data_source T14 50
rt15 data_source T15 50
rb0 data_source B0 50
rb1 data_source B1 50
rb2 data_source B2 50
rb3 data_source B3 50

xdriver DVDD 0 CLK 0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3 fogs_driver

* gate-line wire loads, as in fogs_core
xwgp1 GP1 0 cparasitic c=10f
xwgp2 GP2 0 cparasitic c=10f
xwgp3 GP3 0 cparasitic c=10f
xwgp4 GP4 0 cparasitic c=10f
xwgp5 GP5 0 cparasitic c=10f
xwgp6 GP6 0 cparasitic c=10f
xwgp7 GP7 0 cparasitic c=10f
xwgp8 GP8 0 cparasitic c=10f
xwgp9 GP9 0 cparasitic c=10f
xwgp10 GP10 0 cparasitic c=10f
xwgp11 GP11 0 cparasitic c=10f
xwgp12 GP12 0 cparasitic c=10f
xwgp13 GP13 0 cparasitic c=10f
xwgp14 GP14 0 cparasitic c=10f
xwgp15 GP15 0 cparasitic c=10f
xwgpb0 GPB0 0 cparasitic c=10f
xwgpb1 GPB1 0 cparasitic c=10f
xwgpb2 GPB2 0 cparasitic c=10f
xwgpb3 GPB3 0 cparasitic c=10f
xwgn1 GN1 0 cparasitic c=10f
xwgn2 GN2 0 cparasitic c=10f
xwgn3 GN3 0 cparasitic c=10f
xwgn4 GN4 0 cparasitic c=10f
xwgn5 GN5 0 cparasitic c=10f
xwgn6 GN6 0 cparasitic c=10f
xwgn7 GN7 0 cparasitic c=10f
xwgn8 GN8 0 cparasitic c=10f
xwgn9 GN9 0 cparasitic c=10f
xwgn10 GN10 0 cparasitic c=10f
xwgn11 GN11 0 cparasitic c=10f
xwgn12 GN12 0 cparasitic c=10f
xwgn13 GN13 0 cparasitic c=10f
xwgn14 GN14 0 cparasitic c=10f
xwgn15 GN15 0 cparasitic c=10f
xwgnb0 GNB0 0 cparasitic c=10f
xwgnb1 GNB1 0 cparasitic c=10f
xwgnb2 GNB2 0 cparasitic c=10f
xwgnb3 GNB3 0 cparasitic c=10f

* one switch for every element, so that each is alone on its outputs; the other pairs
* of a switch hold their current on OUTN
xslice_t1 AVDD DVDD GP1 DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ GN1 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 OUTP_T1 OUTN_T1 slice_switch
xslice_t2 AVDD DVDD DVDD GP2 DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 GN2 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 OUTP_T2 OUTN_T2 slice_switch
xslice_t3 AVDD DVDD DVDD DVDD GP3 DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 GN3 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 OUTP_T3 OUTN_T3 slice_switch
xslice_t4 AVDD DVDD DVDD DVDD DVDD GP4 DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 GN4 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 OUTP_T4 OUTN_T4 slice_switch
xslice_t5 AVDD DVDD DVDD DVDD DVDD DVDD GP5 DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 0 GN5 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 OUTP_T5 OUTN_T5 slice_switch
xslice_t6 AVDD DVDD DVDD DVDD DVDD DVDD DVDD GP6 DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 0 0 GN6 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 OUTP_T6 OUTN_T6 slice_switch
xslice_t7 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD GP7 DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 0 0 0 GN7 0 0 0
+ 0 0 0 0 0 0 0 0 0 OUTP_T7 OUTN_T7 slice_switch
xslice_t8 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD GP8 DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 0 0 0 0 GN8 0 0
+ 0 0 0 0 0 0 0 0 0 OUTP_T8 OUTN_T8 slice_switch
xslice_t9 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD GP9 DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 0 0 0 0 0 GN9 0
+ 0 0 0 0 0 0 0 0 0 OUTP_T9 OUTN_T9 slice_switch
xslice_t10 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD GP10
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 0 0 0 0 0 0 GN10
+ 0 0 0 0 0 0 0 0 0 OUTP_T10 OUTN_T10 slice_switch
xslice_t11 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ GP11 DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 0 0 0 0 0 0 0
+ GN11 0 0 0 0 0 0 0 0 OUTP_T11 OUTN_T11 slice_switch
xslice_t12 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD GP12 DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 0 0 0 0 0 0 0
+ 0 GN12 0 0 0 0 0 0 0 OUTP_T12 OUTN_T12 slice_switch
xslice_t13 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD GP13 DVDD DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 GN13 0 0 0 0 0 0 OUTP_T13 OUTN_T13 slice_switch
xslice_t14 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD GP14 DVDD DVDD DVDD DVDD DVDD
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 GN14 0 0 0 0 0 OUTP_T14 OUTN_T14 slice_switch
xslice_t15 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD GP15 DVDD DVDD DVDD DVDD
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 GN15 0 0 0 0 OUTP_T15 OUTN_T15 slice_switch
xslice_b0 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD GPB0 DVDD DVDD DVDD
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 GNB0 0 0 0 OUTP_B0 OUTN_B0 slice_switch
xslice_b1 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD GPB1 DVDD DVDD
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 GNB1 0 0 OUTP_B1 OUTN_B1 slice_switch
xslice_b2 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD GPB2 DVDD
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 GNB2 0 OUTP_B2 OUTN_B2 slice_switch
xslice_b3 AVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD GPB3
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 GNB3 OUTP_B3 OUTN_B3 slice_switch

* currents sensed at the switch, then the 150 fF output wire of fogs_core, 75 ohm and 2 pF
vsensep_t1 OUTP_T1 LOADP_T1 0
xwoutp_t1 LOADP_T1 0 cparasitic c=150f
rloadp_t1 LOADP_T1 0 75
cloadp_t1 LOADP_T1 0 2p
vsensen_t1 OUTN_T1 LOADN_T1 0
xwoutn_t1 LOADN_T1 0 cparasitic c=150f
rloadn_t1 LOADN_T1 0 75
cloadn_t1 LOADN_T1 0 2p
vsensep_t2 OUTP_T2 LOADP_T2 0
xwoutp_t2 LOADP_T2 0 cparasitic c=150f
rloadp_t2 LOADP_T2 0 75
cloadp_t2 LOADP_T2 0 2p
vsensen_t2 OUTN_T2 LOADN_T2 0
xwoutn_t2 LOADN_T2 0 cparasitic c=150f
rloadn_t2 LOADN_T2 0 75
cloadn_t2 LOADN_T2 0 2p
vsensep_t3 OUTP_T3 LOADP_T3 0
xwoutp_t3 LOADP_T3 0 cparasitic c=150f
rloadp_t3 LOADP_T3 0 75
cloadp_t3 LOADP_T3 0 2p
vsensen_t3 OUTN_T3 LOADN_T3 0
xwoutn_t3 LOADN_T3 0 cparasitic c=150f
rloadn_t3 LOADN_T3 0 75
cloadn_t3 LOADN_T3 0 2p
vsensep_t4 OUTP_T4 LOADP_T4 0
xwoutp_t4 LOADP_T4 0 cparasitic c=150f
rloadp_t4 LOADP_T4 0 75
cloadp_t4 LOADP_T4 0 2p
vsensen_t4 OUTN_T4 LOADN_T4 0
xwoutn_t4 LOADN_T4 0 cparasitic c=150f
rloadn_t4 LOADN_T4 0 75
cloadn_t4 LOADN_T4 0 2p
vsensep_t5 OUTP_T5 LOADP_T5 0
xwoutp_t5 LOADP_T5 0 cparasitic c=150f
rloadp_t5 LOADP_T5 0 75
cloadp_t5 LOADP_T5 0 2p
vsensen_t5 OUTN_T5 LOADN_T5 0
xwoutn_t5 LOADN_T5 0 cparasitic c=150f
rloadn_t5 LOADN_T5 0 75
cloadn_t5 LOADN_T5 0 2p
vsensep_t6 OUTP_T6 LOADP_T6 0
xwoutp_t6 LOADP_T6 0 cparasitic c=150f
rloadp_t6 LOADP_T6 0 75
cloadp_t6 LOADP_T6 0 2p
vsensen_t6 OUTN_T6 LOADN_T6 0
xwoutn_t6 LOADN_T6 0 cparasitic c=150f
rloadn_t6 LOADN_T6 0 75
cloadn_t6 LOADN_T6 0 2p
vsensep_t7 OUTP_T7 LOADP_T7 0
xwoutp_t7 LOADP_T7 0 cparasitic c=150f
rloadp_t7 LOADP_T7 0 75
cloadp_t7 LOADP_T7 0 2p
vsensen_t7 OUTN_T7 LOADN_T7 0
xwoutn_t7 LOADN_T7 0 cparasitic c=150f
rloadn_t7 LOADN_T7 0 75
cloadn_t7 LOADN_T7 0 2p
vsensep_t8 OUTP_T8 LOADP_T8 0
xwoutp_t8 LOADP_T8 0 cparasitic c=150f
rloadp_t8 LOADP_T8 0 75
cloadp_t8 LOADP_T8 0 2p
vsensen_t8 OUTN_T8 LOADN_T8 0
xwoutn_t8 LOADN_T8 0 cparasitic c=150f
rloadn_t8 LOADN_T8 0 75
cloadn_t8 LOADN_T8 0 2p
vsensep_t9 OUTP_T9 LOADP_T9 0
xwoutp_t9 LOADP_T9 0 cparasitic c=150f
rloadp_t9 LOADP_T9 0 75
cloadp_t9 LOADP_T9 0 2p
vsensen_t9 OUTN_T9 LOADN_T9 0
xwoutn_t9 LOADN_T9 0 cparasitic c=150f
rloadn_t9 LOADN_T9 0 75
cloadn_t9 LOADN_T9 0 2p
vsensep_t10 OUTP_T10 LOADP_T10 0
xwoutp_t10 LOADP_T10 0 cparasitic c=150f
rloadp_t10 LOADP_T10 0 75
cloadp_t10 LOADP_T10 0 2p
vsensen_t10 OUTN_T10 LOADN_T10 0
xwoutn_t10 LOADN_T10 0 cparasitic c=150f
rloadn_t10 LOADN_T10 0 75
cloadn_t10 LOADN_T10 0 2p
vsensep_t11 OUTP_T11 LOADP_T11 0
xwoutp_t11 LOADP_T11 0 cparasitic c=150f
rloadp_t11 LOADP_T11 0 75
cloadp_t11 LOADP_T11 0 2p
vsensen_t11 OUTN_T11 LOADN_T11 0
xwoutn_t11 LOADN_T11 0 cparasitic c=150f
rloadn_t11 LOADN_T11 0 75
cloadn_t11 LOADN_T11 0 2p
vsensep_t12 OUTP_T12 LOADP_T12 0
xwoutp_t12 LOADP_T12 0 cparasitic c=150f
rloadp_t12 LOADP_T12 0 75
cloadp_t12 LOADP_T12 0 2p
vsensen_t12 OUTN_T12 LOADN_T12 0
xwoutn_t12 LOADN_T12 0 cparasitic c=150f
rloadn_t12 LOADN_T12 0 75
cloadn_t12 LOADN_T12 0 2p
vsensep_t13 OUTP_T13 LOADP_T13 0
xwoutp_t13 LOADP_T13 0 cparasitic c=150f
rloadp_t13 LOADP_T13 0 75
cloadp_t13 LOADP_T13 0 2p
vsensen_t13 OUTN_T13 LOADN_T13 0
xwoutn_t13 LOADN_T13 0 cparasitic c=150f
rloadn_t13 LOADN_T13 0 75
cloadn_t13 LOADN_T13 0 2p
vsensep_t14 OUTP_T14 LOADP_T14 0
xwoutp_t14 LOADP_T14 0 cparasitic c=150f
rloadp_t14 LOADP_T14 0 75
cloadp_t14 LOADP_T14 0 2p
vsensen_t14 OUTN_T14 LOADN_T14 0
xwoutn_t14 LOADN_T14 0 cparasitic c=150f
rloadn_t14 LOADN_T14 0 75
cloadn_t14 LOADN_T14 0 2p
vsensep_t15 OUTP_T15 LOADP_T15 0
xwoutp_t15 LOADP_T15 0 cparasitic c=150f
rloadp_t15 LOADP_T15 0 75
cloadp_t15 LOADP_T15 0 2p
vsensen_t15 OUTN_T15 LOADN_T15 0
xwoutn_t15 LOADN_T15 0 cparasitic c=150f
rloadn_t15 LOADN_T15 0 75
cloadn_t15 LOADN_T15 0 2p
vsensep_b0 OUTP_B0 LOADP_B0 0
xwoutp_b0 LOADP_B0 0 cparasitic c=150f
rloadp_b0 LOADP_B0 0 75
cloadp_b0 LOADP_B0 0 2p
vsensen_b0 OUTN_B0 LOADN_B0 0
xwoutn_b0 LOADN_B0 0 cparasitic c=150f
rloadn_b0 LOADN_B0 0 75
cloadn_b0 LOADN_B0 0 2p
vsensep_b1 OUTP_B1 LOADP_B1 0
xwoutp_b1 LOADP_B1 0 cparasitic c=150f
rloadp_b1 LOADP_B1 0 75
cloadp_b1 LOADP_B1 0 2p
vsensen_b1 OUTN_B1 LOADN_B1 0
xwoutn_b1 LOADN_B1 0 cparasitic c=150f
rloadn_b1 LOADN_B1 0 75
cloadn_b1 LOADN_B1 0 2p
vsensep_b2 OUTP_B2 LOADP_B2 0
xwoutp_b2 LOADP_B2 0 cparasitic c=150f
rloadp_b2 LOADP_B2 0 75
cloadp_b2 LOADP_B2 0 2p
vsensen_b2 OUTN_B2 LOADN_B2 0
xwoutn_b2 LOADN_B2 0 cparasitic c=150f
rloadn_b2 LOADN_B2 0 75
cloadn_b2 LOADN_B2 0 2p
vsensep_b3 OUTP_B3 LOADP_B3 0
xwoutp_b3 LOADP_B3 0 cparasitic c=150f
rloadp_b3 LOADP_B3 0 75
cloadp_b3 LOADP_B3 0 2p
vsensen_b3 OUTN_B3 LOADN_B3 0
xwoutn_b3 LOADN_B3 0 cparasitic c=150f
rloadn_b3 LOADN_B3 0 75
cloadn_b3 LOADN_B3 0 2p

* every latch starts in the state of its input at time 0 (low), because a latch left to
* the solver can settle at its metastable point
.ic v(xdriver.xu1.master)=0 v(xdriver.xu1.master_q)=0 v(xdriver.xu1.slave)=0
.ic v(xdriver.xu2.master)=0 v(xdriver.xu2.master_q)=0 v(xdriver.xu2.slave)=0
.ic v(xdriver.xu3.master)=0 v(xdriver.xu3.master_q)=0 v(xdriver.xu3.slave)=0
.ic v(xdriver.xu4.master)=0 v(xdriver.xu4.master_q)=0 v(xdriver.xu4.slave)=0
.ic v(xdriver.xu5.master)=0 v(xdriver.xu5.master_q)=0 v(xdriver.xu5.slave)=0
.ic v(xdriver.xu6.master)=0 v(xdriver.xu6.master_q)=0 v(xdriver.xu6.slave)=0
.ic v(xdriver.xu7.master)=0 v(xdriver.xu7.master_q)=0 v(xdriver.xu7.slave)=0
.ic v(xdriver.xu8.master)=0 v(xdriver.xu8.master_q)=0 v(xdriver.xu8.slave)=0
.ic v(xdriver.xu9.master)=0 v(xdriver.xu9.master_q)=0 v(xdriver.xu9.slave)=0
.ic v(xdriver.xu10.master)=0 v(xdriver.xu10.master_q)=0 v(xdriver.xu10.slave)=0
.ic v(xdriver.xu11.master)=0 v(xdriver.xu11.master_q)=0 v(xdriver.xu11.slave)=0
.ic v(xdriver.xu12.master)=0 v(xdriver.xu12.master_q)=0 v(xdriver.xu12.slave)=0
.ic v(xdriver.xu13.master)=0 v(xdriver.xu13.master_q)=0 v(xdriver.xu13.slave)=0
.ic v(xdriver.xu14.master)=0 v(xdriver.xu14.master_q)=0 v(xdriver.xu14.slave)=0
.ic v(xdriver.xu15.master)=0 v(xdriver.xu15.master_q)=0 v(xdriver.xu15.slave)=0
.ic v(xdriver.xb0.master)=0 v(xdriver.xb0.master_q)=0 v(xdriver.xb0.slave)=0
.ic v(xdriver.xb1.master)=0 v(xdriver.xb1.master_q)=0 v(xdriver.xb1.slave)=0
.ic v(xdriver.xb2.master)=0 v(xdriver.xb2.master_q)=0 v(xdriver.xb2.slave)=0
.ic v(xdriver.xb3.master)=0 v(xdriver.xb3.master_q)=0 v(xdriver.xb3.slave)=0
.ic v(xdriver.xdum.master)=0 v(xdriver.xdum.master_q)=0 v(xdriver.xdum.slave)=0

.save v(CLK) v(GP1) v(GN1) v(GP2) v(GN2) v(GP3) v(GN3) v(GP4) v(GN4) v(GP5)
+ v(GN5) v(GP6) v(GN6) v(GP7) v(GN7) v(GP8) v(GN8) v(GP9) v(GN9) v(GP10)
+ v(GN10) v(GP11) v(GN11) v(GP12) v(GN12) v(GP13) v(GN13) v(GP14) v(GN14) v(GP15)
+ v(GN15) v(GPB0) v(GNB0) v(GPB1) v(GNB1) v(GPB2) v(GNB2) v(GPB3) v(GNB3) i(vsensep_t1)
+ i(vsensen_t1) i(vsensep_t2) i(vsensen_t2) i(vsensep_t3) i(vsensen_t3) i(vsensep_t4) i(vsensen_t4) i(vsensep_t5) i(vsensen_t5) i(vsensep_t6)
+ i(vsensen_t6) i(vsensep_t7) i(vsensen_t7) i(vsensep_t8) i(vsensen_t8) i(vsensep_t9) i(vsensen_t9) i(vsensep_t10) i(vsensen_t10) i(vsensep_t11)
+ i(vsensen_t11) i(vsensep_t12) i(vsensen_t12) i(vsensep_t13) i(vsensen_t13) i(vsensep_t14) i(vsensen_t14) i(vsensep_t15) i(vsensen_t15) i(vsensep_b0)
+ i(vsensen_b0) i(vsensep_b1) i(vsensen_b1) i(vsensep_b2) i(vsensen_b2) i(vsensep_b3) i(vsensen_b3)
