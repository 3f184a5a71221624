FOGS power from both supplies, codes alternating 0 and 255
.include benches/harness.spice
.include benches/stimulus/power.spice

.save i(va) i(vd) v(xdut.gp1) v(xdut.gn1) v(xdut.gp2) v(xdut.gn2) v(xdut.gp3) v(xdut.gn3) v(xdut.gp4) v(xdut.gn4) v(xdut.gp5) v(xdut.gn5) v(xdut.gp6) v(xdut.gn6) v(xdut.gp7) v(xdut.gn7) v(xdut.gp8) v(xdut.gn8) v(xdut.gp9) v(xdut.gn9) v(xdut.gp10) v(xdut.gn10) v(xdut.gp11) v(xdut.gn11) v(xdut.gp12) v(xdut.gn12) v(xdut.gp13) v(xdut.gn13) v(xdut.gp14) v(xdut.gn14) v(xdut.gp15) v(xdut.gn15) v(xdut.gpb0) v(xdut.gnb0) v(xdut.gpb1) v(xdut.gnb1) v(xdut.gpb2) v(xdut.gnb2) v(xdut.gpb3) v(xdut.gnb3)
* the mean over 20 periods moved by 3 uW with reltol=1e-3 in place of 1e-4, for half the run
.option reltol=1e-3
.tran 50p {tstop} 0 100p

.control
set num_threads=1
let start = (warmup + 0.5)*period
let stop = (warmup + length(codes) + 0.5)*period
run
meas tran analog_current avg i(va) from=$&start to=$&stop
meas tran digital_current avg i(vd) from=$&start to=$&stop
let analog_mw = -analog_current*vdd*1e3
let digital_mw = -digital_current*dvdd*1e3
let total_mw = analog_mw + digital_mw
echo analog_mw = $&analog_mw
echo digital_mw = $&digital_mw
echo total_mw = $&total_mw

* gate pairs checked before the last two falling edges
let check_at = vector(2)
let check_at[0] = stop - 6e-9
let check_at[1] = stop - 1e-9
.endc
.include benches/gate_pairs.spice
.end
