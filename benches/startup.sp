fogs start-up: bias, array and switches at code 255 in four power-up orders, PD low and PD high, and DVDD absent

.param ta=0.1u td=0.5u ti=0.9u ramp=0.3u asleep=0

* supplies and reference
va avdd 0 dc {vdd} pwl(0 0 {ta} 0 {ta+ramp} {vdd})
vd dvdd 0 dc {dvdd} pwl(0 0 {td} 0 {td+ramp} {dvdd})
* PD held low, or high from the DVDD ramp on
vpd pd 0 dc 0 pwl(0 0 {td} 0 {td+ramp} {dvdd*asleep})
ii 0 nsink dc 50u pwl(0 0 {ti} 0 {ti+ramp} 50u)
xsinkd nsink nsink 0 0 sg13_hv_nmos w=10u l=4u
xsink sinkd nsink 0 0 sg13_hv_nmos w=10u l=4u
* the outside sink's mirror node, which the pin kicks through xsink when the bias ties IREF
* to VSS; without it the fast corner stopped with a timestep too small at nsink
xcsink nsink 0 cap_cmim w=10u l=10u
vmeasi iref sinkd 0

* device under test
vmeasb avdd avddbias 0
xbias avddbias dvdd 0 iref pd vbp vbc fogs_bias
xarray avdd vbp vbc iu1 iu2 iu3 iu4 iu5 iu6 iu7 iu8 iu9 iu10 iu11 iu12 iu13 iu14 iu15 ib0 ib1 ib2 ib3 fogs_array
xswitch dvdd iu1 iu2 iu3 iu4 iu5 iu6 iu7 iu8 iu9 iu10 iu11 iu12 iu13 iu14 iu15 ib0 ib1 ib2 ib3
+ gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gpb0 gpb1 gpb2 gpb3
+ gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gnb0 gnb1 gnb2 gnb3
+ ioutp ioutn fogs_switch

* gates at code 255 through the driver resistance
rgp1 gp1 0 2k
rgp2 gp2 0 2k
rgp3 gp3 0 2k
rgp4 gp4 0 2k
rgp5 gp5 0 2k
rgp6 gp6 0 2k
rgp7 gp7 0 2k
rgp8 gp8 0 2k
rgp9 gp9 0 2k
rgp10 gp10 0 2k
rgp11 gp11 0 2k
rgp12 gp12 0 2k
rgp13 gp13 0 2k
rgp14 gp14 0 2k
rgp15 gp15 0 2k
rgpb0 gpb0 0 2k
rgpb1 gpb1 0 2k
rgpb2 gpb2 0 2k
rgpb3 gpb3 0 2k
rgn1 gn1 dvdd 2k
rgn2 gn2 dvdd 2k
rgn3 gn3 dvdd 2k
rgn4 gn4 dvdd 2k
rgn5 gn5 dvdd 2k
rgn6 gn6 dvdd 2k
rgn7 gn7 dvdd 2k
rgn8 gn8 dvdd 2k
rgn9 gn9 dvdd 2k
rgn10 gn10 dvdd 2k
rgn11 gn11 dvdd 2k
rgn12 gn12 dvdd 2k
rgn13 gn13 dvdd 2k
rgn14 gn14 dvdd 2k
rgn15 gn15 dvdd 2k
rgnb0 gnb0 dvdd 2k
rgnb1 gnb1 dvdd 2k
rgnb2 gnb2 dvdd 2k
rgnb3 gnb3 dvdd 2k

* loads
vmeasp ioutp loadp 0
rloadp loadp 0 75
cloadp loadp 0 2p
rloadn ioutn 0 75
cloadn ioutn 0 2p

* monitor unit, cascode drain held at the highest switch source voltage
xmonsource monq vbp avdd avdd sg13_hv_pmos w=3.88u l=1.27u
xmoncascode mond vbc monq avdd sg13_hv_pmos w=3.88u l=0.5u
vmond mond 0 dc 0.9 pwl(0 0 {ta} 0 {ta+ramp} 0.9)

.control
set num_threads=1

* operating point at the final supplies
op
let fullscale = i(vmeasp)
let bias = 1e6 * (i(vmeasb) - i(vmeasi))
let source_margin = v(avdd) - v(monq) - @n.xmonsource.nsg13_hv_pmos[vdss]
let cascode_margin = v(monq) - v(mond) - @n.xmoncascode.nsg13_hv_pmos[vdss]
echo operating point: full scale $&fullscale A, vbp $&v(vbp) V, vbc $&v(vbc) V, iref pin $&v(iref) V
set fullscale = $&fullscale
set bias = $&bias
set source_margin = $&source_margin
set cascode_margin = $&cascode_margin

save i(va) i(vmeasp) i(vd) i(vmeasb) i(vmeasi) v(pd)
* every net of the bias, the array and the switches, for the gate-oxide figures of fogs.oxide
save v(xbias.cascref) v(xbias.clamp) v(xbias.copydrain) v(xbias.dead) v(xbias.foota) v(xbias.footb)
+ v(xbias.footr) v(xbias.guard) v(xbias.guardb) v(xbias.kick) v(xbias.lowa) v(xbias.lowb)
+ v(xbias.lowr) v(xbias.ncopy) v(xbias.nguard) v(xbias.nku) v(xbias.nls) v(xbias.npass)
+ v(xbias.nref) v(xbias.nsh1) v(xbias.nsh2) v(xbias.ntop) v(xbias.nyl1) v(xbias.nyl2) v(xbias.pass)
+ v(xbias.pd_b) v(xbias.release) v(xbias.shield) v(xbias.sleep) v(xbias.wake) v(xarray.b0mp)
+ v(xarray.b1mm) v(xarray.b1pp) v(xarray.b2mm) v(xarray.b2mp) v(xarray.b2pm) v(xarray.b2pp)
+ v(xarray.b3mm1) v(xarray.b3mm2) v(xarray.b3mp1) v(xarray.b3mp2) v(xarray.b3pm1) v(xarray.b3pm2)
+ v(xarray.b3pp1) v(xarray.b3pp2) v(xarray.q01mm) v(xarray.q01mp) v(xarray.q01pm) v(xarray.q01pp)
+ v(xarray.q02mm) v(xarray.q02mp) v(xarray.q02pm) v(xarray.q02pp) v(xarray.q03mm) v(xarray.q03mp)
+ v(xarray.q03pm) v(xarray.q03pp) v(xarray.q04mm) v(xarray.q04mp) v(xarray.q04pm) v(xarray.q04pp)
+ v(xarray.q05mm) v(xarray.q05mp) v(xarray.q05pm) v(xarray.q05pp) v(xarray.q06mm) v(xarray.q06mp)
+ v(xarray.q06pm) v(xarray.q06pp) v(xarray.q07mm) v(xarray.q07mp) v(xarray.q07pm) v(xarray.q07pp)
+ v(xarray.q08mm) v(xarray.q08mp) v(xarray.q08pm) v(xarray.q08pp) v(xarray.q09mm) v(xarray.q09mp)
+ v(xarray.q09pm) v(xarray.q09pp) v(xarray.q10mm) v(xarray.q10mp) v(xarray.q10pm) v(xarray.q10pp)
+ v(xarray.q11mm) v(xarray.q11mp) v(xarray.q11pm) v(xarray.q11pp) v(xarray.q12mm) v(xarray.q12mp)
+ v(xarray.q12pm) v(xarray.q12pp) v(xarray.q13mm) v(xarray.q13mp) v(xarray.q13pm) v(xarray.q13pp)
+ v(xarray.q14mm) v(xarray.q14mp) v(xarray.q14pm) v(xarray.q14pp) v(xarray.q15mm) v(xarray.q15mp)
+ v(xarray.q15pm) v(xarray.q15pp) v(avdd) v(avddbias) v(dvdd) v(iref) v(pd) v(vbp) v(vbc) v(ioutp)
+ v(ioutn) v(iu1) v(iu2) v(iu3) v(iu4) v(iu5) v(iu6) v(iu7) v(iu8) v(iu9) v(iu10) v(iu11) v(iu12)
+ v(iu13) v(iu14) v(iu15) v(ib0) v(ib1) v(ib2) v(ib3) v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6)
+ v(gp7) v(gp8) v(gp9) v(gp10) v(gp11) v(gp12) v(gp13) v(gp14) v(gp15) v(gpb0) v(gpb1) v(gpb2)
+ v(gpb3) v(gn1) v(gn2) v(gn3) v(gn4) v(gn5) v(gn6) v(gn7) v(gn8) v(gn9) v(gn10) v(gn11) v(gn12)
+ v(gn13) v(gn14) v(gn15) v(gnb0) v(gnb1) v(gnb2) v(gnb3)

* power-up orders, start times of avdd, dvdd and iref; the last run holds DVDD at 0 V for 10 us
set orders = ( adi iad dia dai adi iad dia dai a_i )
set start_a = ( 0.1u 0.5u 0.9u 0.5u 0.1u 0.5u 0.9u 0.5u 0.1u )
set start_d = ( 0.5u 0.9u 0.1u 0.1u 0.5u 0.9u 0.1u 0.1u 1 )
set start_i = ( 0.9u 0.1u 0.5u 0.9u 0.9u 0.1u 0.5u 0.9u 0.5u )

* last supply final at 1.2 us in every order but the last
set ready = 1.2u
set worst_time = 0
set worst_reverse = 0

* with PD high the bias stays off, so the run ends soon after the last supply
set states = ( low low low low high high high high low )
set asleep = ( 0 0 0 0 1 1 1 1 0 )
set absent = ( 0 0 0 0 0 0 0 0 1 )
set stops = ( 7.2u 7.2u 7.2u 7.2u 2u 2u 2u 2u 10.4u )
set worst_off = 0
set absent_current = 0

foreach run 1 2 3 4 5 6 7 8 9
  set order = $orders[$run]
  alterparam ta = $start_a[$run]
  alterparam td = $start_d[$run]
  alterparam ti = $start_i[$run]
  alterparam asleep = $asleep[$run]
  set stop = $stops[$run]
  reset
  tran 10n $stop 0 20n
  write oxide_{$run}.raw

  let settle = 0
  let off_ua = 0
  let late = time ge ($stop - 0.4u)
  if $absent[$run] eq 1
    * AVDD current at the end of the power-up without DVDD, where the bias must power down by itself
    let tail = time ge ($stop - 0.2u)
    let absent_ua = -1e6 * mean(tail * i(va)) / mean(tail)
    set absent_current = $&absent_ua
  end
  if ($asleep[$run] eq 0) & ($absent[$run] eq 0)
    * settling, from the last sample outside the 1 % band
    let outside = abs(i(vmeasp) - $fullscale) gt 0.01 * abs($fullscale)
    let settle = 1e6 * (vecmax(time * outside) - $ready)
    if settle < 0
      let settle = 0
    end
    if vecmax(outside * (time ge ($stop - 1p))) > 0
      let settle = 99
    end
  end
  if $asleep[$run] eq 1
    * in power-down, output and bias current over the last 0.4 us, after the supplies' own transients
    let off_ua = 1e6 * vecmax(late * abs(i(vmeasp)))
    let bias_off_ua = 1e6 * mean(late * abs(i(vmeasb) - i(vmeasi))) / mean(late)
    if bias_off_ua > off_ua
      let off_ua = bias_off_ua
    end
  end

  * the wells forward-biased while dvdd is below the switch sources push current into dvdd
  let reverse = 1e3 * vecmax(i(vd))

  echo order $order, PD $states[$run]: settled in $&settle us, off $&off_ua uA, into dvdd $&reverse mA
  if settle > $worst_time
    set worst_time = $&settle
  end
  if reverse > $worst_reverse
    set worst_reverse = $&reverse
  end
  if off_ua > $worst_off
    set worst_off = $&off_ua
  end
end

echo time_us = $worst_time
echo dvdd_reverse_ma = $worst_reverse
echo powerdown_off_ua = $worst_off
echo dvdd_absent_current_ua = $absent_current
echo bias_ua = $bias
echo source_margin_v = $source_margin
echo cascode_margin_v = $cascode_margin
.endc
.end
