FOGS whole circuit on a 256-sample sine at 200 MS/s, encoder acting
.include benches/harness_dac.spice
.include benches/spectrum_stimulus.spice

.save i(vsensep) i(vsensen) v(CLK) v(xdut.xcore.gp1) v(xdut.xcore.gn1) v(xdut.xcore.gp2) v(xdut.xcore.gn2) v(xdut.xcore.gp3) v(xdut.xcore.gn3) v(xdut.xcore.gp4) v(xdut.xcore.gn4) v(xdut.xcore.gp5) v(xdut.xcore.gn5) v(xdut.xcore.gp6) v(xdut.xcore.gn6) v(xdut.xcore.gp7) v(xdut.xcore.gn7) v(xdut.xcore.gp8) v(xdut.xcore.gn8) v(xdut.xcore.gp9) v(xdut.xcore.gn9) v(xdut.xcore.gp10) v(xdut.xcore.gn10) v(xdut.xcore.gp11) v(xdut.xcore.gn11) v(xdut.xcore.gp12) v(xdut.xcore.gn12) v(xdut.xcore.gp13) v(xdut.xcore.gn13) v(xdut.xcore.gp14) v(xdut.xcore.gn14) v(xdut.xcore.gp15) v(xdut.xcore.gn15) v(xdut.xcore.gpb0) v(xdut.xcore.gnb0) v(xdut.xcore.gpb1) v(xdut.xcore.gnb1) v(xdut.xcore.gpb2) v(xdut.xcore.gnb2) v(xdut.xcore.gpb3) v(xdut.xcore.gnb3)
.save v(xdut.t1) v(xdut.rtl_t1) v(xdut.t2) v(xdut.rtl_t2) v(xdut.t3) v(xdut.rtl_t3) v(xdut.t4) v(xdut.rtl_t4) v(xdut.t5) v(xdut.rtl_t5) v(xdut.t6) v(xdut.rtl_t6) v(xdut.t7) v(xdut.rtl_t7) v(xdut.t8) v(xdut.rtl_t8) v(xdut.t9) v(xdut.rtl_t9) v(xdut.t10) v(xdut.rtl_t10) v(xdut.t11) v(xdut.rtl_t11) v(xdut.t12) v(xdut.rtl_t12) v(xdut.t13) v(xdut.rtl_t13) v(xdut.t14) v(xdut.rtl_t14) v(xdut.t15) v(xdut.rtl_t15) v(xdut.b0) v(xdut.rtl_b0) v(xdut.b1) v(xdut.rtl_b1) v(xdut.b2) v(xdut.rtl_b2) v(xdut.b3) v(xdut.rtl_b3)

* the bins of a period are averaged from the waveform, so the largest step is held to that
* of the timing slice rather than the 200 ps of the function testbench
.tran 10p {tstop} 0 50p

.control
set num_threads=1

* XSPICE devices lower ngspice's truncation-error tolerance to 1 for the whole circuit.
* Keep the default of 7 that the other testbenches use.
set xtrtol=7

* Icarus runs once per ngspice session, so the transient runs alone, without an op before it
run

set wr_singlescale
set wr_vecnames
wrdata spectrum_waveform.txt v(CLK) i(vsensep) i(vsensen)

* every period's code at its latching edge, and the gate pairs 0.5 ns before every fall
let count = length(codes)
let latch_at = vector(count)
let check_at = vector(count)
let latch_codes = codes
let j = 0
dowhile j lt count
  let latch_at[j] = (warmup + j + 0.5)*period
  let check_at[j] = (warmup + j + 1.5)*period - 0.5e-9
  let j = j + 1
end

set gp_path = xdut.xcore.gp
set gn_path = xdut.xcore.gn
.endc
.include benches/encoder_levels.spice
.include benches/gate_pairs.spice
.end
