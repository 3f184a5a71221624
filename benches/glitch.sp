FOGS midscale glitch impulse, codes 127 and 128
.include benches/harness.spice
.include benches/stimulus/glitch.spice

.save v(loadp) v(loadn) v(CLK) v(xdut.gp1) v(xdut.gn1) v(xdut.gp2) v(xdut.gn2) v(xdut.gp3) v(xdut.gn3) v(xdut.gp4) v(xdut.gn4) v(xdut.gp5) v(xdut.gn5) v(xdut.gp6) v(xdut.gn6) v(xdut.gp7) v(xdut.gn7) v(xdut.gp8) v(xdut.gn8) v(xdut.gp9) v(xdut.gn9) v(xdut.gp10) v(xdut.gn10) v(xdut.gp11) v(xdut.gn11) v(xdut.gp12) v(xdut.gn12) v(xdut.gp13) v(xdut.gn13) v(xdut.gp14) v(xdut.gn14) v(xdut.gp15) v(xdut.gn15) v(xdut.gpb0) v(xdut.gnb0) v(xdut.gpb1) v(xdut.gnb1) v(xdut.gpb2) v(xdut.gnb2) v(xdut.gpb3) v(xdut.gnb3)
* reltol=1e-3 in place of 1e-4 moved area_pvs by 0.024 pV*s at most over the three corners
* and took 35 % off the run
.option reltol=1e-3
.tran 10p {tstop} 0 50p

.control
set num_threads=1
let half = dvdd/2
run

* latching falling edges at the pin, kept across the new plot
meas tran edge_up when v(CLK)=$&half fall=4
meas tran edge_down when v(CLK)=$&half fall=6
set edge_up = $&edge_up
set edge_down = $&edge_down
linearize
let edge_up = $edge_up
let edge_down = $edge_down
let vdiff = v(loadp) - v(loadn)
let step = time[1] - time[0]
let window = floor(0.5e-9/step)
let up_start = floor((edge_up - time[0])/step) + 1
let up_end = floor((edge_down - time[0])/step) - 1
let down_start = floor((edge_down - time[0])/step) + 1
let down_end = length(time) - 1

* area against an ideal step at the last 50 % crossing
compose starts values $&up_start $&down_start
compose ends values $&up_end $&down_end
let areas = vector(2)
foreach direction 0 1
  let first = starts[$direction]
  let final = ends[$direction]
  let before = mean(vdiff[first - 1 - window, first - 1])
  let after = mean(vdiff[final - window, final])
  let middle = (before + after)/2
  let part = vdiff[first, final]
  let sign = (after - before)/abs(after - before)
  let below = (part - middle)*sign lt 0
  let crossing = first + vecmax(below*vector(length(part)))
  let ideal = before + (after - before)*(vector(length(part)) + first gt crossing)
  let areas[$direction] = mean(part - ideal)*length(part)*step*1e12
end
let rising = areas[0]
let falling = areas[1]
let worst = vecmax(abs(areas))
echo rising_area_pvs = $&rising
echo falling_area_pvs = $&falling
echo area_pvs = $&worst

* gate pairs checked before each transition
let check_at = vector(2)
let check_at[0] = edge_up - 0.5e-9
let check_at[1] = edge_down - 0.5e-9
.endc
.include benches/gate_pairs.spice
.end
