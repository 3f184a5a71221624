* fogs_dac: thermometer encoder in Icarus through d_cosim, kit output buffers and fogs_core
.subckt fogs_dac AVDD DVDD VSS IREF CLK RST_N PD FORMAT D0 D1 D2 D3 D4 D5 D6 D7 IOUTP IOUTN

* the bridges are referenced to the deck's ground, so VSS must be node 0

* pins into the digital domain, one threshold at DVDD/2 of the corner
ainputs [D7 D6 D5 D4 D3 D2 D1 D0 RST_N PD FORMAT CLK]
+ [d7_digital d6_digital d5_digital d4_digital d3_digital d2_digital d1_digital d0_digital rst_n_digital pd_digital format_digital clk_digital] fogs_dac_input
.model fogs_dac_input adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p

* encoder RTL, compiled by make cosim
* Icarus runs once per ngspice session, so a deck with this cell runs one analysis only.
* Without the file ngspice hangs, while signoff refuses the run.
* the output delay is the model's minimum, so T and B move within picoseconds of the CLK rise
aencoder [d7_digital d6_digital d5_digital d4_digital d3_digital d2_digital d1_digital d0_digital rst_n_digital pd_digital format_digital clk_digital]
+ [t15_digital t14_digital t13_digital t12_digital t11_digital t10_digital t9_digital t8_digital t7_digital t6_digital t5_digital t4_digital t3_digital t2_digital t1_digital b3_digital b2_digital b1_digital b0_digital] fogs_encoder_rtl
.model fogs_encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fogs_encoder.vvp"] delay=1p

* encoder gate outputs
* 0.1 ns full-swing ramp, about the slow-corner edge of a kit and-or gate into a buffer input
* an unknown level leaves at DVDD/2, where the testbenches look for it
aoutputs [t15_digital t14_digital t13_digital t12_digital t11_digital t10_digital t9_digital t8_digital t7_digital t6_digital t5_digital t4_digital t3_digital t2_digital t1_digital b3_digital b2_digital b1_digital b0_digital]
+ [RTL_T15 RTL_T14 RTL_T13 RTL_T12 RTL_T11 RTL_T10 RTL_T9 RTL_T8 RTL_T7 RTL_T6 RTL_T5 RTL_T4 RTL_T3 RTL_T2 RTL_T1 RTL_B3 RTL_B2 RTL_B1 RTL_B0] fogs_dac_output
.model fogs_dac_output dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.1n t_fall=0.1n

* kit output buffers at transistor level, one per element, the cell that the flow places
xbufb0 B0 RTL_B0 DVDD VSS sg13g2_buf_1
xbufb1 B1 RTL_B1 DVDD VSS sg13g2_buf_1
xbufb2 B2 RTL_B2 DVDD VSS sg13g2_buf_1
xbufb3 B3 RTL_B3 DVDD VSS sg13g2_buf_1
xbuft1 T1 RTL_T1 DVDD VSS sg13g2_buf_1
xbuft2 T2 RTL_T2 DVDD VSS sg13g2_buf_1
xbuft3 T3 RTL_T3 DVDD VSS sg13g2_buf_1
xbuft4 T4 RTL_T4 DVDD VSS sg13g2_buf_1
xbuft5 T5 RTL_T5 DVDD VSS sg13g2_buf_1
xbuft6 T6 RTL_T6 DVDD VSS sg13g2_buf_1
xbuft7 T7 RTL_T7 DVDD VSS sg13g2_buf_1
xbuft8 T8 RTL_T8 DVDD VSS sg13g2_buf_1
xbuft9 T9 RTL_T9 DVDD VSS sg13g2_buf_1
xbuft10 T10 RTL_T10 DVDD VSS sg13g2_buf_1
xbuft11 T11 RTL_T11 DVDD VSS sg13g2_buf_1
xbuft12 T12 RTL_T12 DVDD VSS sg13g2_buf_1
xbuft13 T13 RTL_T13 DVDD VSS sg13g2_buf_1
xbuft14 T14 RTL_T14 DVDD VSS sg13g2_buf_1
xbuft15 T15 RTL_T15 DVDD VSS sg13g2_buf_1

* wire loads from the encoder to the driver inputs, estimated like a gate line
xwb0 B0 VSS cparasitic c=10f
xwb1 B1 VSS cparasitic c=10f
xwb2 B2 VSS cparasitic c=10f
xwb3 B3 VSS cparasitic c=10f
xwt1 T1 VSS cparasitic c=10f
xwt2 T2 VSS cparasitic c=10f
xwt3 T3 VSS cparasitic c=10f
xwt4 T4 VSS cparasitic c=10f
xwt5 T5 VSS cparasitic c=10f
xwt6 T6 VSS cparasitic c=10f
xwt7 T7 VSS cparasitic c=10f
xwt8 T8 VSS cparasitic c=10f
xwt9 T9 VSS cparasitic c=10f
xwt10 T10 VSS cparasitic c=10f
xwt11 T11 VSS cparasitic c=10f
xwt12 T12 VSS cparasitic c=10f
xwt13 T13 VSS cparasitic c=10f
xwt14 T14 VSS cparasitic c=10f
xwt15 T15 VSS cparasitic c=10f

xcore AVDD DVDD VSS IREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3 IOUTP IOUTN fogs_core
.ends fogs_dac
