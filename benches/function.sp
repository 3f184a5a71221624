FOGS whole circuit at 200 MS/s, 32 codes
.include benches/harness.spice
.include benches/stimulus/function.spice

.save i(vsensep) i(vsensen) v(xdut.gp1) v(xdut.gn1) v(xdut.gp2) v(xdut.gn2) v(xdut.gp3) v(xdut.gn3) v(xdut.gp4) v(xdut.gn4) v(xdut.gp5) v(xdut.gn5) v(xdut.gp6) v(xdut.gn6) v(xdut.gp7) v(xdut.gn7) v(xdut.gp8) v(xdut.gn8) v(xdut.gp9) v(xdut.gn9) v(xdut.gp10) v(xdut.gn10) v(xdut.gp11) v(xdut.gn11) v(xdut.gp12) v(xdut.gn12) v(xdut.gp13) v(xdut.gn13) v(xdut.gp14) v(xdut.gn14) v(xdut.gp15) v(xdut.gn15) v(xdut.gpb0) v(xdut.gnb0) v(xdut.gpb1) v(xdut.gnb1) v(xdut.gpb2) v(xdut.gnb2) v(xdut.gpb3) v(xdut.gnb3) 
.tran 50p {tstop} 0 200p

.control
set num_threads=1

* converged operating point first
op
run

* differential current 0.5 ns before each falling edge
let count = length(codes)
let sample = vector(count)
let check_at = vector(count)
let j = 0
dowhile j lt count
  let at = (warmup + j + 1.5)*period - 0.5e-9
  meas tran outp find i(vsensep) at=$&at
  meas tran outn find i(vsensen) at=$&at
  let sample[j] = outp - outn
  let check_at[j] = at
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

* gate pairs checked at the same instants
.endc
.include benches/gate_pairs.spice
.end
