FOGS midscale glitch impulse, codes 127 and 128
.include benches/harness.spice
.include benches/stimulus/glitch.spice

.save v(loadp) v(loadn) v(CLK)
.tran 10p {tstop}
.meas tran edge_up when v(CLK)={dvdd/2} fall=4
.meas tran edge_down when v(CLK)={dvdd/2} fall=6

.control
set num_threads=1
op
run
linearize
let vdiff = v(loadp) - v(loadn)
let step = time[1] - time[0]
let window = floor(0.5e-9/step)
let up_start = floor((edge_up - time[0])/step) + 1
let up_end = floor((edge_down - time[0])/step) - 1
let down_start = floor((edge_down - time[0])/step) + 1
let down_end = length(time) - 1

* area against an ideal step at the last 50 % crossing
let worst = 0
foreach direction up down
  if '$direction' eq 'up'
    let first = up_start
    let final = up_end
  else
    let first = down_start
    let final = down_end
  end
  let before = mean(vdiff[first - 1 - window, first - 1])
  let after = mean(vdiff[final - window, final])
  let middle = (before + after)/2
  let part = vdiff[first, final]
  let sign = (after - before)/abs(after - before)
  let below = (part - middle)*sign < 0
  let crossing = first + vecmax(below*vector(length(part)))
  let ideal = before + (after - before)*(vector(length(part)) + first > crossing)
  let area = mean(part - ideal)*length(part)*step*1e12
  echo area_${direction}_pvs = $&area
  if abs(area) > worst
    let worst = abs(area)
  end
end
echo area_pvs = $&worst
.endc
.end
