FOGS full-scale step settling from the latching clock edge, encoder acting
.include benches/harness_dac.spice
.include benches/stimulus/step.spice

.save v(loadp) v(loadn) v(CLK) v(xdut.xcore.gp1) v(xdut.xcore.gn1) v(xdut.xcore.gp2) v(xdut.xcore.gn2) v(xdut.xcore.gp3) v(xdut.xcore.gn3) v(xdut.xcore.gp4) v(xdut.xcore.gn4) v(xdut.xcore.gp5) v(xdut.xcore.gn5) v(xdut.xcore.gp6) v(xdut.xcore.gn6) v(xdut.xcore.gp7) v(xdut.xcore.gn7) v(xdut.xcore.gp8) v(xdut.xcore.gn8) v(xdut.xcore.gp9) v(xdut.xcore.gn9) v(xdut.xcore.gp10) v(xdut.xcore.gn10) v(xdut.xcore.gp11) v(xdut.xcore.gn11) v(xdut.xcore.gp12) v(xdut.xcore.gn12) v(xdut.xcore.gp13) v(xdut.xcore.gn13) v(xdut.xcore.gp14) v(xdut.xcore.gn14) v(xdut.xcore.gp15) v(xdut.xcore.gn15) v(xdut.xcore.gpb0) v(xdut.xcore.gnb0) v(xdut.xcore.gpb1) v(xdut.xcore.gnb1) v(xdut.xcore.gpb2) v(xdut.xcore.gnb2) v(xdut.xcore.gpb3) v(xdut.xcore.gnb3)
.save v(xdut.t1) v(xdut.rtl_t1) v(xdut.t2) v(xdut.rtl_t2) v(xdut.t3) v(xdut.rtl_t3) v(xdut.t4) v(xdut.rtl_t4) v(xdut.t5) v(xdut.rtl_t5) v(xdut.t6) v(xdut.rtl_t6) v(xdut.t7) v(xdut.rtl_t7) v(xdut.t8) v(xdut.rtl_t8) v(xdut.t9) v(xdut.rtl_t9) v(xdut.t10) v(xdut.rtl_t10) v(xdut.t11) v(xdut.rtl_t11) v(xdut.t12) v(xdut.rtl_t12) v(xdut.t13) v(xdut.rtl_t13) v(xdut.t14) v(xdut.rtl_t14) v(xdut.t15) v(xdut.rtl_t15) v(xdut.b0) v(xdut.rtl_b0) v(xdut.b1) v(xdut.rtl_b1) v(xdut.b2) v(xdut.rtl_b2) v(xdut.b3) v(xdut.rtl_b3)
* reltol=1e-3 in place of 1e-4 moved settling_ns by 0.01 ns at most over the three corners
* and took 30 % off the run
.option reltol=1e-3
.tran 10p {tstop} 0 50p

.control
set num_threads=1

* XSPICE devices lower ngspice's truncation-error tolerance to 1 for the whole circuit,
* which nearly doubles the run. Keep the default of 7 that the other testbenches use.
set xtrtol=7

let half = dvdd/2

* Icarus runs once per ngspice session, so a separate op would leave this transient without
* its encoder. The transient's own operating point stops the run if it fails.
run

* latching falling edges at the pin, the rising edges that register their codes,
* and the encoder's T1 at the driver input, kept across the new plot
meas tran edge_up when v(CLK)=$&half fall=4
meas tran edge_down when v(CLK)=$&half fall=6
meas tran register_up when v(CLK)=$&half rise=4
meas tran register_down when v(CLK)=$&half rise=6
meas tran element_up when v(xdut.t1)=$&half rise=1
meas tran element_down when v(xdut.t1)=$&half fall=1
set edge_up = $&edge_up
set edge_down = $&edge_down
set register_up = $&register_up
set register_down = $&register_down
let encoder_edge_ps = 1e12*(element_up - register_up)
if element_down - register_down lt element_up - register_up
  let encoder_edge_ps = 1e12*(element_down - register_down)
end
echo encoder_edge_ps = $&encoder_edge_ps

* linearize cannot carry the transient's scalars, so the edges come back from the shell variables
unlet edge_up edge_down register_up register_down element_up element_down encoder_edge_ps
linearize
let edge_up = $edge_up
let edge_down = $edge_down
let register_up = $register_up
let register_down = $register_down
let idiff = (v(loadp) - v(loadn))/75
wrdata step_waveform.txt idiff
let step = time[1] - time[0]
let position = vector(length(time))

* settled levels over the last 0.5 ns of each hold
let up_end = floor((edge_down - time[0])/step) - 1
let down_end = length(time) - 1
let window = floor(0.5e-9/step)
let high = mean(idiff[up_end - window, up_end])
let low = mean(idiff[down_end - window, down_end])
let lsb = (high - low)/255

* last excursion beyond half an lsb
let up_start = floor((edge_up - time[0])/step) + 1
let outside = abs(idiff - high) gt 0.5*lsb
let last_up = vecmax(outside[up_start, up_end]*position[up_start, up_end])
let down_start = floor((edge_down - time[0])/step) + 1
let outside = abs(idiff - low) gt 0.5*lsb
let last_down = vecmax(outside[down_start, down_end]*position[down_start, down_end])
let settle_up = (time[last_up] - edge_up)*1e9
let settle_down = (time[last_down] - edge_down)*1e9
if last_up = 0
  let settle_up = 0
end
if last_down = 0
  let settle_down = 0
end
let settling_ns = settle_up
if settle_down gt settle_up
  let settling_ns = settle_down
end

* output held from the registering rise to the latching fall, where the new code waits
* at the open master latches
let up_from = floor((register_up - time[0])/step)
let down_from = floor((register_down - time[0])/step)
let early_up = vecmax(abs(idiff[up_from, up_start - 1] - low))/lsb
let early_down = vecmax(abs(idiff[down_from, down_start - 1] - high))/lsb
let early_lsb = early_up
if early_down gt early_up
  let early_lsb = early_down
end

let span_ma = (high - low)*1e3
let edge_up_ns = edge_up*1e9
let edge_down_ns = edge_down*1e9
echo edge_up_ns = $&edge_up_ns
echo edge_down_ns = $&edge_down_ns
echo span_ma = $&span_ma
echo settling_up_ns = $&settle_up
echo settling_down_ns = $&settle_down
echo settling_ns = $&settling_ns
echo early_lsb = $&early_lsb

* every period's code at its latching edge
let count = length(codes)
let latch_at = vector(count)
let latch_codes = codes
let j = 0
dowhile j lt count
  let latch_at[j] = (warmup + j + 0.5)*period
  let j = j + 1
end

* gate pairs inside the top
set gp_path = xdut.xcore.gp
set gn_path = xdut.xcore.gn

* gate pairs checked before each step
let check_at = vector(2)
let check_at[0] = edge_up - 0.5e-9
let check_at[1] = edge_down - 0.5e-9
.endc
.include benches/encoder_levels.spice
.include benches/gate_pairs.spice
.end
