FOGS power-down current with CLK running, hv device voltages and wake-up, encoder acting
.include benches/harness_dac.spice
.include benches/stimulus/powerdown.spice

* CLK stops low after the last period, and the flip-flops hold 255 while the bias settles.
* dvdd_absent=1 holds DVDD, PD and CLK at 0 V, where the bias must power down by itself.
.param hold=1.2u dvdd_absent=0
.csparam dvdd_absent={dvdd_absent}
vground ground 0 0
rholdpd PD 0 1e12
rholdclk CLK 0 1e12

.save i(va) i(vd) i(vsensep) v(CLK) v(PD) v(pd_source) v(AVDD) v(IREF) v(ground) v(xdut.xcore.vbp) v(xdut.xcore.vbc)
.save v(xdut.xcore.xbias.dead) v(xdut.xcore.xbias.kick) v(xdut.xcore.xbias.lowa) v(xdut.xcore.xbias.lowb) v(xdut.xcore.xbias.lowr) v(xdut.xcore.xbias.ncopy) v(xdut.xcore.xbias.ndc1) v(xdut.xcore.xbias.ndc2) v(xdut.xcore.xbias.ndp1) v(xdut.xcore.xbias.ndp2) v(xdut.xcore.xbias.nku) v(xdut.xcore.xbias.nls) v(xdut.xcore.xbias.npass) v(xdut.xcore.xbias.nref) v(xdut.xcore.xbias.nsh1) v(xdut.xcore.xbias.nsh2) v(xdut.xcore.xbias.ntop) v(xdut.xcore.xbias.pass) v(xdut.xcore.xbias.pd_b) v(xdut.xcore.xbias.release) v(xdut.xcore.xbias.shield) v(xdut.xcore.xbias.sleep) v(xdut.xcore.xbias.wake)
.save v(xdut.xcore.xarray.q01pp) v(xdut.xcore.xarray.q07mp) v(xdut.xcore.xarray.q10pm) v(xdut.xcore.xarray.q15mm) v(xdut.xcore.xarray.b3pp1) v(xdut.xcore.xarray.b0mp)
.save v(xdut.xcore.gp1) v(xdut.xcore.gn1) v(xdut.xcore.gp2) v(xdut.xcore.gn2) v(xdut.xcore.gp3) v(xdut.xcore.gn3) v(xdut.xcore.gp4) v(xdut.xcore.gn4) v(xdut.xcore.gp5) v(xdut.xcore.gn5) v(xdut.xcore.gp6) v(xdut.xcore.gn6) v(xdut.xcore.gp7) v(xdut.xcore.gn7) v(xdut.xcore.gp8) v(xdut.xcore.gn8) v(xdut.xcore.gp9) v(xdut.xcore.gn9) v(xdut.xcore.gp10) v(xdut.xcore.gn10) v(xdut.xcore.gp11) v(xdut.xcore.gn11) v(xdut.xcore.gp12) v(xdut.xcore.gn12) v(xdut.xcore.gp13) v(xdut.xcore.gn13) v(xdut.xcore.gp14) v(xdut.xcore.gn14) v(xdut.xcore.gp15) v(xdut.xcore.gn15) v(xdut.xcore.gpb0) v(xdut.xcore.gnb0) v(xdut.xcore.gpb1) v(xdut.xcore.gnb1) v(xdut.xcore.gpb2) v(xdut.xcore.gnb2) v(xdut.xcore.gpb3) v(xdut.xcore.gnb3)
.tran 10p {tstop + hold} 0 0.5n

.control
set num_threads=1

* XSPICE devices lower ngspice's truncation-error tolerance to 1 for the whole circuit,
* which nearly doubles the run. Keep the default of 7 that the other testbenches use.
set xtrtol=7

let half = dvdd/2
let p_dvdd = dvdd*(1 - dvdd_absent)
if dvdd_absent > 0
  alter vd dc=0
  alter rholdpd 0.01
  alter rholdclk 0.01
end

* Icarus runs once per ngspice session, so a separate op would leave this transient without
* its encoder. The transient's own operating point stops the run if it fails.
run

let failures = 0
let unset = 1e30

* power-down edges at the pin, or at the source where the pin is held low
let pd_rise = unset
let pd_fall = unset
if dvdd_absent > 0
  meas tran pd_rise when v(pd_source)=$&half rise=1
  meas tran pd_fall when v(pd_source)=$&half fall=1
else
  meas tran pd_rise when v(PD)=$&half rise=1
  meas tran pd_fall when v(PD)=$&half fall=1
end
let failures = failures + (pd_rise ge unset) + (pd_fall ge unset)
if failures gt 0
  echo powerdown testbench: no power-down edge at the pin, no figures printed
  quit 1
end

* the first four power-down periods hold the entry, where the gate lines are pulled up
* and the array current dies away, so the mean is taken over the last six
let window_start = pd_fall - 6*period
let analog_current = unset
meas tran analog_current avg i(va) from=$&window_start to=$&pd_fall
let digital_current = unset
meas tran digital_current avg i(vd) from=$&window_start to=$&pd_fall
let failures = failures + (analog_current ge unset) + (digital_current ge unset)

* hv gate-source, gate against the diffusion that acts as source
let p_avdd = v(AVDD)
let p_iref = v(IREF)
let p_pd = v(PD)
let p_vbp = v(xdut.xcore.vbp)
let p_vbc = v(xdut.xcore.vbc)
let p_vss = v(ground)
let b_dead = v(xdut.xcore.xbias.dead)
let b_kick = v(xdut.xcore.xbias.kick)
let b_lowa = v(xdut.xcore.xbias.lowa)
let b_lowb = v(xdut.xcore.xbias.lowb)
let b_lowr = v(xdut.xcore.xbias.lowr)
let b_ncopy = v(xdut.xcore.xbias.ncopy)
let b_ndc1 = v(xdut.xcore.xbias.ndc1)
let b_ndc2 = v(xdut.xcore.xbias.ndc2)
let b_ndp1 = v(xdut.xcore.xbias.ndp1)
let b_ndp2 = v(xdut.xcore.xbias.ndp2)
let b_nku = v(xdut.xcore.xbias.nku)
let b_nls = v(xdut.xcore.xbias.nls)
let b_npass = v(xdut.xcore.xbias.npass)
let b_nref = v(xdut.xcore.xbias.nref)
let b_nsh1 = v(xdut.xcore.xbias.nsh1)
let b_nsh2 = v(xdut.xcore.xbias.nsh2)
let b_ntop = v(xdut.xcore.xbias.ntop)
let b_pass = v(xdut.xcore.xbias.pass)
let b_pd_b = v(xdut.xcore.xbias.pd_b)
let b_release = v(xdut.xcore.xbias.release)
let b_shield = v(xdut.xcore.xbias.shield)
let b_sleep = v(xdut.xcore.xbias.sleep)
let b_wake = v(xdut.xcore.xbias.wake)
let hv = abs(p_avdd - p_vbp)
foreach cell q01pp q07mp q10pm q15mm b3pp1 b0mp
  let next = abs(v(xdut.xcore.xarray.$cell) - p_vbc)
  let hv = (hv + next + abs(hv - next))/2
end
foreach device 'abs(p_vbp - (b_nref + p_avdd + abs(b_nref - p_avdd))/2)' 'abs(p_vbc - (p_vbp + b_nref + abs(p_vbp - b_nref))/2)' 'abs(p_vbp - b_nls)' 'abs(b_pass - (b_nls + p_iref - abs(b_nls - p_iref))/2)' 'abs(p_vbp - (b_ncopy + p_avdd + abs(b_ncopy - p_avdd))/2)' 'abs(b_ncopy - p_vss)'
  let next = $device
  let hv = (hv + next + abs(hv - next))/2
end
foreach device 'abs(b_ncopy - (p_vbc + p_vss - abs(p_vbc - p_vss))/2)' 'abs(p_vbc - p_avdd)' 'abs(b_sleep - (b_ntop + p_avdd + abs(b_ntop - p_avdd))/2)' 'abs(b_nku - b_ntop)' 'abs(b_kick - b_nku)' 'abs(b_kick - p_vss)'
  let next = $device
  let hv = (hv + next + abs(hv - next))/2
end
foreach device 'abs(b_ncopy - (b_kick + p_vss - abs(b_kick - p_vss))/2)' 'abs(b_kick - (p_vbc + p_vss - abs(p_vbc - p_vss))/2)' 'abs(p_pd - (b_kick + p_vss - abs(b_kick - p_vss))/2)' 'abs(b_dead - (b_kick + p_vss - abs(b_kick - p_vss))/2)' 'abs(b_release - (p_vbp + p_avdd + abs(p_vbp - p_avdd))/2)' 'abs(b_release - (p_vbc + p_avdd + abs(p_vbc - p_avdd))/2)'
  let next = $device
  let hv = (hv + next + abs(hv - next))/2
end
foreach device 'abs(b_sleep - (b_release + p_avdd + abs(b_release - p_avdd))/2)' 'abs(b_shield - (b_release + b_lowr + abs(b_release - b_lowr))/2)' 'abs(p_pd - (b_lowr + p_vss - abs(b_lowr - p_vss))/2)' 'abs(b_dead - (b_lowr + p_vss - abs(b_lowr - p_vss))/2)' 'abs(p_pd - (p_iref + p_vss - abs(p_iref - p_vss))/2)' 'abs(b_dead - (p_iref + p_vss - abs(p_iref - p_vss))/2)'
  let next = $device
  let hv = (hv + next + abs(hv - next))/2
end
foreach device 'abs(b_sleep - (b_npass + p_avdd + abs(b_npass - p_avdd))/2)' 'abs(b_pass - b_npass)' 'abs(p_pd - (b_pass + p_vss - abs(b_pass - p_vss))/2)' 'abs(b_dead - (b_pass + p_vss - abs(b_pass - p_vss))/2)' 'abs(p_pd - (b_pd_b + p_dvdd + abs(b_pd_b - p_dvdd))/2)' 'abs(p_pd - (b_pd_b + p_vss - abs(b_pd_b - p_vss))/2)'
  let next = $device
  let hv = (hv + next + abs(hv - next))/2
end
foreach device 'abs(b_sleep - (b_wake + p_avdd + abs(b_wake - p_avdd))/2)' 'abs(b_wake - (b_sleep + p_avdd + abs(b_sleep - p_avdd))/2)' 'abs(b_shield - (b_wake + b_lowa + abs(b_wake - b_lowa))/2)' 'abs(b_shield - (b_sleep + b_lowb + abs(b_sleep - b_lowb))/2)' 'abs(p_pd - (b_lowa + p_vss - abs(b_lowa - p_vss))/2)' 'abs(b_dead - (b_lowa + p_vss - abs(b_lowa - p_vss))/2)'
  let next = $device
  let hv = (hv + next + abs(hv - next))/2
end
foreach device 'abs(b_pd_b - (b_lowb + p_vss - abs(b_lowb - p_vss))/2)' 'abs(b_nsh1 - p_avdd)' 'abs(b_nsh2 - b_nsh1)' 'abs(b_shield - b_nsh2)' 'abs(b_shield - p_vss)' 'abs(b_ndp1 - p_avdd)'
  let next = $device
  let hv = (hv + next + abs(hv - next))/2
end
foreach device 'abs(b_ndp2 - b_ndp1)' 'abs(b_dead - b_ndp2)' 'abs(p_dvdd - (b_dead + p_vss - abs(b_dead - p_vss))/2)' 'abs(b_dead - b_ndc1)' 'abs(b_ndc1 - b_ndc2)' 'abs(b_ndc2 - p_vss)'
  let next = $device
  let hv = (hv + next + abs(hv - next))/2
end
let asleep = (time gt pd_rise) * (time lt pd_fall)
let hv_powerdown = hv*asleep
let hv_run = hv*(1 - asleep)

if failures gt 0
  echo powerdown testbench: $&failures measures failed, no figures printed
  quit 1
end

* without DVDD nothing is clocked and nothing wakes, so the run gives the currents and voltages
* under names of their own, over the same window and over the whole run
if dvdd_absent > 0
  let absent_avdd_ua = -analog_current*1e6
  let absent_dvdd_ua = -digital_current*1e6
  let hv_vgs_absent_v = vecmax(hv)
  echo absent_avdd_ua = $&absent_avdd_ua
  echo absent_dvdd_ua = $&absent_dvdd_ua
  echo hv_vgs_absent_v = $&hv_vgs_absent_v
  quit
end

let powerdown_avdd_ua = -analog_current*1e6
let powerdown_dvdd_ua = -digital_current*1e6
let powerdown_current_ua = powerdown_avdd_ua + powerdown_dvdd_ua
let hv_vgs_run_v = vecmax(hv_run)
let hv_vgs_powerdown_v = vecmax(hv_powerdown)
echo powerdown_current_ua = $&powerdown_current_ua
echo powerdown_avdd_ua = $&powerdown_avdd_ua
echo powerdown_dvdd_ua = $&powerdown_dvdd_ua
echo hv_vgs_run_v = $&hv_vgs_run_v
echo hv_vgs_powerdown_v = $&hv_vgs_powerdown_v

* wake-up, from the PD fall to the last excursion of the full-scale current beyond half an lsb
* of its final value; a current still moving at the end, or far from 4 mA, prints 99
let stop = time[length(time) - 1]
let final_from = stop - 20e-9
let final = unset
meas tran final avg i(vsensep) from=$&final_from to=$&stop
let earlier_from = stop - 120e-9
let earlier_to = stop - 100e-9
let earlier = unset
meas tran earlier avg i(vsensep) from=$&earlier_from to=$&earlier_to
if (final ge unset) | (earlier ge unset)
  echo powerdown testbench: final current not measured, no wake-up printed
  quit 1
end
let lsb = final/255
let outside = (abs(i(vsensep) - final) gt 0.5*lsb) * (time gt pd_fall)
let wake_up_us = (vecmax(time*outside) - pd_fall)*1e6
if wake_up_us lt 0
  let wake_up_us = 0
end
if (abs(final - earlier) gt 0.1*lsb) | (abs(final - 4e-3) gt 0.4e-3)
  let wake_up_us = 99
end
let final_ma = final*1e3
echo wake_up_us = $&wake_up_us
echo final_ma = $&final_ma

* gate pairs: code 0 before entry, held through power-down, 255 once the clock stops, and at the end
let check_at = vector(4)
let check_at[0] = pd_rise - 0.5e-9
let check_at[1] = pd_fall - 0.5e-9
let check_at[2] = (warmup + length(codes))*period
let check_at[3] = stop - 1e-9
set gp_path = xdut.xcore.gp
set gn_path = xdut.xcore.gn
.endc
.include benches/gate_pairs.spice
.end
