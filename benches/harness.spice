* generic clocked harness of fogs_core: supplies, reference, loads

.include spice/fogs_core.spice
.csparam dvdd={dvdd}
.csparam vdd={vdd}

xdut AVDD DVDD 0 IREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3 IOUTP IOUTN fogs_core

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
