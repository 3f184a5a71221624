FOGS output noise density at full scale, static circuit

* code 255: every switch steers to IOUTP, gates held through the driver's output resistance
.param rdown=312 rup=3793

xbias AVDD DVDD 0 IREF PD VBP VBC fogs_bias
xarray AVDD VBP VBC IU1 IU2 IU3 IU4 IU5 IU6 IU7 IU8 IU9 IU10 IU11 IU12 IU13 IU14 IU15 IB0 IB1 IB2 IB3 fogs_array
xswitch DVDD IU1 IU2 IU3 IU4 IU5 IU6 IU7 IU8 IU9 IU10 IU11 IU12 IU13 IU14 IU15 IB0 IB1 IB2 IB3
+ on on on on on on on on on on on on on on on on on on on
+ off off off off off off off off off off off off off off off off off off off
+ IOUTP IOUTN fogs_switch

va AVDD 0 {vdd}
vd DVDD 0 {dvdd}
vpd PD 0 0
iref IREF 0 dc 50u ac 1
vlow low 0 0
ron low on {rdown}
roff DVDD off {rup}

rloadp IOUTP 0 75
cloadp IOUTP 0 2p
rloadn IOUTN 0 75
cloadn IOUTN 0 2p

.control
set num_threads=1
op
let full_scale_ma = v(ioutp)/75*1e3
echo full_scale_ma = $&full_scale_ma
noise v(ioutp,ioutn) iref dec 20 10k 1g
setplot noise1
let zload = 75/sqrt(1 + (2*pi*frequency*75*2e-12)^2)
let current = onoise_spectrum/zload
* decade points of the sweep, checked before use
foreach decade 1e6 1e7 1e8
  let index = 20*log10($decade/1e4)
  if abs(frequency[index]/$decade - 1) gt 1e-6
    echo noise sweep has no point at $decade Hz
    quit 1
  end
end
let output_nv_1mhz = onoise_spectrum[40]*1e9
let output_nv_10mhz = onoise_spectrum[60]*1e9
let output_nv_100mhz = onoise_spectrum[80]*1e9
let current_pa_10mhz = current[60]*1e12
echo output_nv_1mhz = $&output_nv_1mhz
echo output_nv_10mhz = $&output_nv_10mhz
echo output_nv_100mhz = $&output_nv_100mhz
echo current_pa_10mhz = $&current_pa_10mhz
setplot noise2
let output_uv = onoise_total*1e6
echo output_uv = $&output_uv
quit
.endc
.end
