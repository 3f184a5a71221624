* clocked harness of the top fogs_dac, encoder acting: supplies, reference, loads

.include spice/fogs_core.spice
.include spice/fogs_dac.spice
.csparam dvdd={dvdd}
.csparam vdd={vdd}

xdut AVDD DVDD 0 IREF CLK RST_N PD FORMAT D0 D1 D2 D3 D4 D5 D6 D7 IOUTP IOUTN fogs_dac

* supplies
va AVDD 0 {vdd}
vd DVDD 0 {dvdd}
iref IREF 0 50u

* 75 ohm and 2 pF on each output, currents sensed
vsensep IOUTP loadp 0
rloadp loadp 0 75
cloadp loadp 0 2p
vsensen IOUTN loadn 0
rloadn loadn 0 75
cloadn loadn 0 2p
