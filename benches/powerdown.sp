FOGS power-down current with CLK running, gate-oxide voltages and wake-up, encoder acting
.include benches/harness_dac.spice
.include benches/stimulus/powerdown.spice

* CLK stops low after the last period, and the flip-flops hold 255 while the bias settles.
* dvdd_absent=1 holds DVDD, PD and CLK at 0 V, where the bias must power down by itself.
.param hold=1.2u dvdd_absent=0
.csparam dvdd_absent={dvdd_absent}
rholdpd PD 0 1e12
rholdclk CLK 0 1e12

.save i(va) i(vd) i(vsensep) v(CLK) v(PD) v(pd_source) v(IREF)
.save v(xdut.xcore.gp1) v(xdut.xcore.gn1) v(xdut.xcore.gp2) v(xdut.xcore.gn2) v(xdut.xcore.gp3) v(xdut.xcore.gn3) v(xdut.xcore.gp4) v(xdut.xcore.gn4) v(xdut.xcore.gp5) v(xdut.xcore.gn5) v(xdut.xcore.gp6) v(xdut.xcore.gn6) v(xdut.xcore.gp7) v(xdut.xcore.gn7) v(xdut.xcore.gp8) v(xdut.xcore.gn8) v(xdut.xcore.gp9) v(xdut.xcore.gn9) v(xdut.xcore.gp10) v(xdut.xcore.gn10) v(xdut.xcore.gp11) v(xdut.xcore.gn11) v(xdut.xcore.gp12) v(xdut.xcore.gn12) v(xdut.xcore.gp13) v(xdut.xcore.gn13) v(xdut.xcore.gp14) v(xdut.xcore.gn14) v(xdut.xcore.gp15) v(xdut.xcore.gn15) v(xdut.xcore.gpb0) v(xdut.xcore.gnb0) v(xdut.xcore.gpb1) v(xdut.xcore.gnb1) v(xdut.xcore.gpb2) v(xdut.xcore.gnb2) v(xdut.xcore.gpb3) v(xdut.xcore.gnb3)

* every net of the bias and the array, for the gate-oxide figures of fogs.oxide
.save v(xdut.xcore.xbias.cascref) v(xdut.xcore.xbias.clamp) v(xdut.xcore.xbias.copydrain)
+ v(xdut.xcore.xbias.dead) v(xdut.xcore.xbias.foota) v(xdut.xcore.xbias.footb)
+ v(xdut.xcore.xbias.footr) v(xdut.xcore.xbias.guard) v(xdut.xcore.xbias.guardb)
+ v(xdut.xcore.xbias.kick) v(xdut.xcore.xbias.lowa) v(xdut.xcore.xbias.lowb)
+ v(xdut.xcore.xbias.lowr) v(xdut.xcore.xbias.ncopy) v(xdut.xcore.xbias.nguard)
+ v(xdut.xcore.xbias.nku) v(xdut.xcore.xbias.nls) v(xdut.xcore.xbias.npass) v(xdut.xcore.xbias.nref)
+ v(xdut.xcore.xbias.nsh1) v(xdut.xcore.xbias.nsh2) v(xdut.xcore.xbias.ntop)
+ v(xdut.xcore.xbias.nyl1) v(xdut.xcore.xbias.nyl2) v(xdut.xcore.xbias.pass)
+ v(xdut.xcore.xbias.pd_b) v(xdut.xcore.xbias.release) v(xdut.xcore.xbias.shield)
+ v(xdut.xcore.xbias.sleep) v(xdut.xcore.xbias.wake) v(xdut.xcore.xarray.b0mp)
+ v(xdut.xcore.xarray.b1mm) v(xdut.xcore.xarray.b1pp) v(xdut.xcore.xarray.b2mm)
+ v(xdut.xcore.xarray.b2mp) v(xdut.xcore.xarray.b2pm) v(xdut.xcore.xarray.b2pp)
+ v(xdut.xcore.xarray.b3mm1) v(xdut.xcore.xarray.b3mm2) v(xdut.xcore.xarray.b3mp1)
+ v(xdut.xcore.xarray.b3mp2) v(xdut.xcore.xarray.b3pm1) v(xdut.xcore.xarray.b3pm2)
+ v(xdut.xcore.xarray.b3pp1) v(xdut.xcore.xarray.b3pp2) v(xdut.xcore.xarray.q01mm)
+ v(xdut.xcore.xarray.q01mp) v(xdut.xcore.xarray.q01pm) v(xdut.xcore.xarray.q01pp)
+ v(xdut.xcore.xarray.q02mm) v(xdut.xcore.xarray.q02mp) v(xdut.xcore.xarray.q02pm)
+ v(xdut.xcore.xarray.q02pp) v(xdut.xcore.xarray.q03mm) v(xdut.xcore.xarray.q03mp)
+ v(xdut.xcore.xarray.q03pm) v(xdut.xcore.xarray.q03pp) v(xdut.xcore.xarray.q04mm)
+ v(xdut.xcore.xarray.q04mp) v(xdut.xcore.xarray.q04pm) v(xdut.xcore.xarray.q04pp)
+ v(xdut.xcore.xarray.q05mm) v(xdut.xcore.xarray.q05mp) v(xdut.xcore.xarray.q05pm)
+ v(xdut.xcore.xarray.q05pp) v(xdut.xcore.xarray.q06mm) v(xdut.xcore.xarray.q06mp)
+ v(xdut.xcore.xarray.q06pm) v(xdut.xcore.xarray.q06pp) v(xdut.xcore.xarray.q07mm)
+ v(xdut.xcore.xarray.q07mp) v(xdut.xcore.xarray.q07pm) v(xdut.xcore.xarray.q07pp)
+ v(xdut.xcore.xarray.q08mm) v(xdut.xcore.xarray.q08mp) v(xdut.xcore.xarray.q08pm)
+ v(xdut.xcore.xarray.q08pp) v(xdut.xcore.xarray.q09mm) v(xdut.xcore.xarray.q09mp)
+ v(xdut.xcore.xarray.q09pm) v(xdut.xcore.xarray.q09pp) v(xdut.xcore.xarray.q10mm)
+ v(xdut.xcore.xarray.q10mp) v(xdut.xcore.xarray.q10pm) v(xdut.xcore.xarray.q10pp)
+ v(xdut.xcore.xarray.q11mm) v(xdut.xcore.xarray.q11mp) v(xdut.xcore.xarray.q11pm)
+ v(xdut.xcore.xarray.q11pp) v(xdut.xcore.xarray.q12mm) v(xdut.xcore.xarray.q12mp)
+ v(xdut.xcore.xarray.q12pm) v(xdut.xcore.xarray.q12pp) v(xdut.xcore.xarray.q13mm)
+ v(xdut.xcore.xarray.q13mp) v(xdut.xcore.xarray.q13pm) v(xdut.xcore.xarray.q13pp)
+ v(xdut.xcore.xarray.q14mm) v(xdut.xcore.xarray.q14mp) v(xdut.xcore.xarray.q14pm)
+ v(xdut.xcore.xarray.q14pp) v(xdut.xcore.xarray.q15mm) v(xdut.xcore.xarray.q15mp)
+ v(xdut.xcore.xarray.q15pm) v(xdut.xcore.xarray.q15pp) v(AVDD) v(DVDD) v(IREF) v(PD)
+ v(xdut.xcore.vbp) v(xdut.xcore.vbc) v(xdut.xcore.iu1) v(xdut.xcore.iu2) v(xdut.xcore.iu3)
+ v(xdut.xcore.iu4) v(xdut.xcore.iu5) v(xdut.xcore.iu6) v(xdut.xcore.iu7) v(xdut.xcore.iu8)
+ v(xdut.xcore.iu9) v(xdut.xcore.iu10) v(xdut.xcore.iu11) v(xdut.xcore.iu12) v(xdut.xcore.iu13)
+ v(xdut.xcore.iu14) v(xdut.xcore.iu15) v(xdut.xcore.ib0) v(xdut.xcore.ib1) v(xdut.xcore.ib2)
+ v(xdut.xcore.ib3)

.tran 10p {tstop + hold} 0 0.5n

.control
set num_threads=1

* XSPICE devices lower ngspice's truncation-error tolerance to 1 for the whole circuit,
* which nearly doubles the run. Keep the default of 7 that the other testbenches use.
set xtrtol=7

let half = dvdd/2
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

* states for the gate-oxide figures, which fogs.oxide prints from this file after the run
let asleep = (time gt pd_rise) * (time lt pd_fall)
write oxide.raw

* reference pin, lowest over the run
let iref_min_v = vecmin(v(IREF))
echo iref_min_v = $&iref_min_v

if failures gt 0
  echo powerdown testbench: $&failures measures failed, no figures printed
  quit 1
end

* without DVDD nothing is clocked and nothing wakes, so the run gives the currents
* under names of their own, over the same window
if dvdd_absent > 0
  let absent_avdd_ua = -analog_current*1e6
  let absent_dvdd_ua = -digital_current*1e6
  echo absent_avdd_ua = $&absent_avdd_ua
  echo absent_dvdd_ua = $&absent_dvdd_ua
  quit
end

let powerdown_avdd_ua = -analog_current*1e6
let powerdown_dvdd_ua = -digital_current*1e6
let powerdown_current_ua = powerdown_avdd_ua + powerdown_dvdd_ua
echo powerdown_current_ua = $&powerdown_current_ua
echo powerdown_avdd_ua = $&powerdown_avdd_ua
echo powerdown_dvdd_ua = $&powerdown_dvdd_ua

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
let awake = time gt pd_fall
let outside = (abs(i(vsensep) - final) gt 0.5*lsb) * awake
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

* largest output current after the PD fall, against the final full scale
let wake_peak = vecmax(i(vsensep)*awake)
let wake_overshoot_pct = 100*(wake_peak/final - 1)
echo wake_overshoot_pct = $&wake_overshoot_pct

* gate pairs: the entry code held from the first falling edge in power-down, where an open
* clock would latch the encoder's code 0, to the PD fall, then 255 once the clock stops, and at the end
let check_at = vector(4)
let check_at[0] = (warmup + 0.5)*period + 0.5e-9
let check_at[1] = pd_fall - 0.5e-9
let check_at[2] = (warmup + length(codes))*period
let check_at[3] = stop - 1e-9
let check_code = vector(4)
let check_code[0] = codes[0]
let check_code[1] = codes[0]
let check_code[2] = 255
let check_code[3] = 255
set expect_codes
set gp_path = xdut.xcore.gp
set gn_path = xdut.xcore.gn
.endc
.include benches/gate_pairs.spice
.end
