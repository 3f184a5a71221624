FOGS whole circuit at 200 MS/s, 32 codes, encoder acting
.include benches/harness_dac.spice
.include benches/stimulus/function.spice

.save i(vsensep) i(vsensen) v(xdut.xcore.gp1) v(xdut.xcore.gn1) v(xdut.xcore.gp2) v(xdut.xcore.gn2) v(xdut.xcore.gp3) v(xdut.xcore.gn3) v(xdut.xcore.gp4) v(xdut.xcore.gn4) v(xdut.xcore.gp5) v(xdut.xcore.gn5) v(xdut.xcore.gp6) v(xdut.xcore.gn6) v(xdut.xcore.gp7) v(xdut.xcore.gn7) v(xdut.xcore.gp8) v(xdut.xcore.gn8) v(xdut.xcore.gp9) v(xdut.xcore.gn9) v(xdut.xcore.gp10) v(xdut.xcore.gn10) v(xdut.xcore.gp11) v(xdut.xcore.gn11) v(xdut.xcore.gp12) v(xdut.xcore.gn12) v(xdut.xcore.gp13) v(xdut.xcore.gn13) v(xdut.xcore.gp14) v(xdut.xcore.gn14) v(xdut.xcore.gp15) v(xdut.xcore.gn15) v(xdut.xcore.gpb0) v(xdut.xcore.gnb0) v(xdut.xcore.gpb1) v(xdut.xcore.gnb1) v(xdut.xcore.gpb2) v(xdut.xcore.gnb2) v(xdut.xcore.gpb3) v(xdut.xcore.gnb3)
.save v(xdut.t1) v(xdut.rtl_t1) v(xdut.t2) v(xdut.rtl_t2) v(xdut.t3) v(xdut.rtl_t3) v(xdut.t4) v(xdut.rtl_t4) v(xdut.t5) v(xdut.rtl_t5) v(xdut.t6) v(xdut.rtl_t6) v(xdut.t7) v(xdut.rtl_t7) v(xdut.t8) v(xdut.rtl_t8) v(xdut.t9) v(xdut.rtl_t9) v(xdut.t10) v(xdut.rtl_t10) v(xdut.t11) v(xdut.rtl_t11) v(xdut.t12) v(xdut.rtl_t12) v(xdut.t13) v(xdut.rtl_t13) v(xdut.t14) v(xdut.rtl_t14) v(xdut.t15) v(xdut.rtl_t15) v(xdut.b0) v(xdut.rtl_b0) v(xdut.b1) v(xdut.rtl_b1) v(xdut.b2) v(xdut.rtl_b2) v(xdut.b3) v(xdut.rtl_b3)
* every code is read 0.5 ns before its fall, long after it settled, so reltol=1e-3 in place of
* 1e-4 moved error_lsb by 3e-5 LSB at most over the three corners and took 40 % off the run
.option reltol=1e-3
.tran 50p {tstop} 0 200p

.control
set num_threads=1

* XSPICE devices lower ngspice's truncation-error tolerance to 1 for the whole circuit,
* which nearly doubles the run. Keep the default of 7 that the other testbenches use.
set xtrtol=7

* Icarus runs once per ngspice session, so a separate op would leave this transient without
* its encoder. The transient's own operating point stops the run if it fails.
run

* differential current 0.5 ns before each falling edge
let count = length(codes)
let sample = vector(count)
let check_at = vector(count)
let latch_at = vector(count)
let latch_codes = codes
let j = 0
dowhile j lt count
  let at = (warmup + j + 1.5)*period - 0.5e-9
  meas tran outp find i(vsensep) at=$&at
  meas tran outn find i(vsensen) at=$&at
  let sample[j] = outp - outn
  let check_at[j] = at
  let latch_at[j] = (warmup + j + 0.5)*period
  let j = j + 1
end

* endpoint line through codes 0 and 255
let low = 0
let high = 0
let j = count - 1
dowhile j ge 0
  if codes[j] = 0
    let low = sample[j]
  end
  if codes[j] = 255
    let high = sample[j]
  end
  let j = j - 1
end
let span = high - low
let lsb = span/255
let error = abs(sample - low - lsb*codes)/lsb
let error_lsb = vecmax(error)
if span lt 0.9*8e-3 | span gt 1.1*8e-3
  let error_lsb = 99
end
let span_ma = span*1e3
echo span_ma = $&span_ma
echo error_lsb = $&error_lsb

* gate pairs inside the top
set gp_path = xdut.xcore.gp
set gn_path = xdut.xcore.gn

* gate pairs checked at the sampling instants
.endc
.include benches/encoder_levels.spice
.include benches/gate_pairs.spice
.end
