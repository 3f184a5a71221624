* clocked harness of the top fogs_dac, encoder acting: supplies, reference, loads

.include spice/fogs_core.spice
.include spice/fogs_dac.spice
.csparam dvdd={dvdd}
.csparam vdd={vdd}

xdut AVDD DVDD 0 IREF CLK RST_N PD FORMAT D0 D1 D2 D3 D4 D5 D6 D7 IOUTP IOUTN fogs_dac

* supplies
va AVDD 0 {vdd}
vd DVDD 0 {dvdd}

* outside reference sink, an nmos mirror, so the pin cannot be pulled below VSS while the
* bias ties it there in power-down
iiref 0 nsink 50u
xsinkd nsink nsink 0 0 sg13_hv_nmos w=10u l=4u
xsink IREF nsink 0 0 sg13_hv_nmos w=10u l=4u
xcsink nsink 0 cap_cmim w=10u l=10u

* 75 ohm and 2 pF on each output, currents sensed
vsensep IOUTP loadp 0
rloadp loadp 0 75
cloadp loadp 0 2p
vsensen IOUTN loadn 0
rloadn loadn 0 75
cloadn loadn 0 2p
