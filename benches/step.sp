FOGS full-scale step settling from the latching clock edge
.include benches/harness.spice
.include benches/stimulus/step.spice

.save v(loadp) v(loadn) v(CLK) v(xdut.gp1) v(xdut.gn1) v(xdut.gp2) v(xdut.gn2) v(xdut.gp3) v(xdut.gn3) v(xdut.gp4) v(xdut.gn4) v(xdut.gp5) v(xdut.gn5) v(xdut.gp6) v(xdut.gn6) v(xdut.gp7) v(xdut.gn7) v(xdut.gp8) v(xdut.gn8) v(xdut.gp9) v(xdut.gn9) v(xdut.gp10) v(xdut.gn10) v(xdut.gp11) v(xdut.gn11) v(xdut.gp12) v(xdut.gn12) v(xdut.gp13) v(xdut.gn13) v(xdut.gp14) v(xdut.gn14) v(xdut.gp15) v(xdut.gn15) v(xdut.gpb0) v(xdut.gnb0) v(xdut.gpb1) v(xdut.gnb1) v(xdut.gpb2) v(xdut.gnb2) v(xdut.gpb3) v(xdut.gnb3)
.tran 10p {tstop} 0 50p


.control
set num_threads=1
let half = dvdd/2
op
run

* latching falling edges at the pin, kept across the new plot
meas tran edge_up when v(CLK)=$&half fall=4
meas tran edge_down when v(CLK)=$&half fall=6
set edge_up = $&edge_up
set edge_down = $&edge_down
linearize
let edge_up = $edge_up
let edge_down = $edge_down
let idiff = (v(loadp) - v(loadn))/75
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
let span_ma = (high - low)*1e3
let edge_up_ns = edge_up*1e9
let edge_down_ns = edge_down*1e9
echo edge_up_ns = $&edge_up_ns
echo edge_down_ns = $&edge_down_ns
echo span_ma = $&span_ma
echo settling_up_ns = $&settle_up
echo settling_down_ns = $&settle_down
echo settling_ns = $&settling_ns

* gate pairs checked before each step
let check_at = vector(2)
let check_at[0] = edge_up - 0.5e-9
let check_at[1] = edge_down - 0.5e-9
.endc
.include benches/gate_pairs.spice
.end
