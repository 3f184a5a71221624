* fogs_driver and fogs_switch slice that times the model's switching instants and edges
* it needs the parameters cur_t1 .. cur_t15 and cur_b0 .. cur_b3, the element currents in A

.csparam dvdd={dvdd}

* one fogs_switch fed with the element currents
.subckt slice_switch AVDD DVDD GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10
+ GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10
+ GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3 OUTP OUTN
xswitch DVDD IU1 IU2 IU3 IU4 IU5 IU6 IU7 IU8 IU9 IU10 IU11 IU12 IU13 IU14 IU15 IB0 IB1 IB2 IB3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3
+ OUTP OUTN fogs_switch
iiu1 AVDD IU1 {cur_t1}
iiu2 AVDD IU2 {cur_t2}
iiu3 AVDD IU3 {cur_t3}
iiu4 AVDD IU4 {cur_t4}
iiu5 AVDD IU5 {cur_t5}
iiu6 AVDD IU6 {cur_t6}
iiu7 AVDD IU7 {cur_t7}
iiu8 AVDD IU8 {cur_t8}
iiu9 AVDD IU9 {cur_t9}
iiu10 AVDD IU10 {cur_t10}
iiu11 AVDD IU11 {cur_t11}
iiu12 AVDD IU12 {cur_t12}
iiu13 AVDD IU13 {cur_t13}
iiu14 AVDD IU14 {cur_t14}
iiu15 AVDD IU15 {cur_t15}
iib0 AVDD IB0 {cur_b0}
iib1 AVDD IB1 {cur_b1}
iib2 AVDD IB2 {cur_b2}
iib3 AVDD IB3 {cur_b3}
.ends

vd DVDD 0 {dvdd}
va AVDD 0 {vdd}

* clock and data through 50 ohm: CLK falls at 0.55, 5.55, 10.55 and 15.55 ns, and the five
* timed inputs rise 0.5 ns after the CLK rise at 8.05 ns and fall 0.5 ns after the one at 13.05 ns
vclk clk_source 0 pulse({dvdd} 0 0.5n 0.1n 0.1n 2.4n 5n)
rclk clk_source CLK 50
vdata data_source 0 pulse(0 {dvdd} 8.5n 0.1n 0.1n 4.9n 20n)
rt1 data_source T1 50
rb0 data_source B0 50
rb1 data_source B1 50
rb2 data_source B2 50
rb3 data_source B3 50
rt2 T2 0 50
rt3 T3 0 50
rt4 T4 0 50
rt5 T5 0 50
rt6 T6 0 50
rt7 T7 0 50
rt8 T8 0 50
rt9 T9 0 50
rt10 T10 0 50
rt11 T11 0 50
rt12 T12 0 50
rt13 T13 0 50
rt14 T14 0 50
rt15 T15 0 50

xdriver DVDD 0 CLK T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3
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

* T1 and every unary line on one switch, each binary line on a switch of its own, so that
* each timed element is alone on its IOUTP; the lines not driven hold their pairs on IOUTN
xslice_t1 AVDD DVDD GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10
+ GP11 GP12 GP13 GP14 GP15 DVDD DVDD DVDD DVDD
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10
+ GN11 GN12 GN13 GN14 GN15 0 0 0 0 OUTP_T1 OUTN_T1 slice_switch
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

* 75 ohm and 2 pF on every output, with the output wire loads of fogs_core; IOUTP sensed at the switch
vsense_t1 OUTP_T1 LOADP_T1 0
rloadp_t1 LOADP_T1 0 75
cloadp_t1 LOADP_T1 0 2p
rloadn_t1 OUTN_T1 0 75
cloadn_t1 OUTN_T1 0 2p
xwoutp_t1 OUTP_T1 0 cparasitic c=150f
xwoutn_t1 OUTN_T1 0 cparasitic c=150f
vsense_b0 OUTP_B0 LOADP_B0 0
rloadp_b0 LOADP_B0 0 75
cloadp_b0 LOADP_B0 0 2p
rloadn_b0 OUTN_B0 0 75
cloadn_b0 OUTN_B0 0 2p
xwoutp_b0 OUTP_B0 0 cparasitic c=150f
xwoutn_b0 OUTN_B0 0 cparasitic c=150f
vsense_b1 OUTP_B1 LOADP_B1 0
rloadp_b1 LOADP_B1 0 75
cloadp_b1 LOADP_B1 0 2p
rloadn_b1 OUTN_B1 0 75
cloadn_b1 OUTN_B1 0 2p
xwoutp_b1 OUTP_B1 0 cparasitic c=150f
xwoutn_b1 OUTN_B1 0 cparasitic c=150f
vsense_b2 OUTP_B2 LOADP_B2 0
rloadp_b2 LOADP_B2 0 75
cloadp_b2 LOADP_B2 0 2p
rloadn_b2 OUTN_B2 0 75
cloadn_b2 OUTN_B2 0 2p
xwoutp_b2 OUTP_B2 0 cparasitic c=150f
xwoutn_b2 OUTN_B2 0 cparasitic c=150f
vsense_b3 OUTP_B3 LOADP_B3 0
rloadp_b3 LOADP_B3 0 75
cloadp_b3 LOADP_B3 0 2p
rloadn_b3 OUTN_B3 0 75
cloadn_b3 OUTN_B3 0 2p
xwoutp_b3 OUTP_B3 0 cparasitic c=150f
xwoutn_b3 OUTN_B3 0 cparasitic c=150f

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

.save v(CLK) v(GP1) v(GN1) v(GPB0) v(GNB0) v(GPB1) v(GNB1) v(GPB2) v(GNB2) v(GPB3) v(GNB3)
+ i(vsense_t1) i(vsense_b0) i(vsense_b1) i(vsense_b2) i(vsense_b3)
