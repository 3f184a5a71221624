FOGS power from both supplies, codes alternating 0 and 255
.include benches/harness.spice
.include benches/stimulus/power.spice

.save i(va) i(vd)
.tran 50p {tstop} 0 100p

.control
set num_threads=1
let start = (warmup + 0.5)*period
let stop = (warmup + length(codes) + 0.5)*period
op
run
meas tran analog_current avg i(va) from=$&start to=$&stop
meas tran digital_current avg i(vd) from=$&start to=$&stop
let analog_mw = -analog_current*vdd*1e3
let digital_mw = -digital_current*dvdd*1e3
let total_mw = analog_mw + digital_mw
echo analog_mw = $&analog_mw
echo digital_mw = $&digital_mw
echo total_mw = $&total_mw
quit
.endc
.end
