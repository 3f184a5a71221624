fogs start-up: bias, array and switches at code 255 in four power-up orders, PD low and PD high

.param ta=0.1u td=0.5u ti=0.9u ramp=0.3u asleep=0

* supplies and reference
va avdd 0 dc {vdd} pwl(0 0 {ta} 0 {ta+ramp} {vdd})
vd dvdd 0 dc {dvdd} pwl(0 0 {td} 0 {td+ramp} {dvdd})
* PD held low, or high from the DVDD ramp on
vpd pd 0 dc 0 pwl(0 0 {td} 0 {td+ramp} {dvdd*asleep})
vground ground 0 0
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

save v(avdd) v(dvdd) v(pd) v(ground) v(vbp) v(vbc) v(iref) i(vmeasp) i(vd) i(vmeasb) i(vmeasi)
+ v(xbias.dead) v(xbias.kick) v(xbias.lowa) v(xbias.lowb) v(xbias.lowr) v(xbias.ncopy) v(xbias.ndc1) v(xbias.ndc2) v(xbias.ndp1) v(xbias.ndp2) v(xbias.nku) v(xbias.nls) v(xbias.npass) v(xbias.nref) v(xbias.nsh1) v(xbias.nsh2) v(xbias.ntop) v(xbias.pass) v(xbias.pd_b) v(xbias.release) v(xbias.shield) v(xbias.sleep) v(xbias.wake)
+ v(xarray.q01pp) v(xarray.q07mp) v(xarray.q10pm) v(xarray.q15mm) v(xarray.b3pp1) v(xarray.b0mp)
+ v(ioutp) v(ioutn) v(iu1) v(iu2) v(iu3) v(iu4) v(iu5) v(iu6) v(iu7) v(iu8) v(iu9) v(iu10)
+ v(iu11) v(iu12) v(iu13) v(iu14) v(iu15) v(ib0) v(ib1) v(ib2) v(ib3)
+ v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gp7) v(gp8) v(gp9) v(gp10)
+ v(gp11) v(gp12) v(gp13) v(gp14) v(gp15) v(gpb0) v(gpb1) v(gpb2) v(gpb3)
+ v(gn1) v(gn2) v(gn3) v(gn4) v(gn5) v(gn6) v(gn7) v(gn8) v(gn9) v(gn10)
+ v(gn11) v(gn12) v(gn13) v(gn14) v(gn15) v(gnb0) v(gnb1) v(gnb2) v(gnb3)

* power-up orders, start times of avdd, dvdd and iref
set orders = ( adi iad dia dai adi iad dia dai )
set start_a = ( 0.1u 0.5u 0.9u 0.5u 0.1u 0.5u 0.9u 0.5u )
set start_d = ( 0.5u 0.9u 0.1u 0.1u 0.5u 0.9u 0.1u 0.1u )
set start_i = ( 0.9u 0.1u 0.5u 0.9u 0.9u 0.1u 0.5u 0.9u )

* last supply final at 1.2 us in every order
set ready = 1.2u
set sources = ( iu1 iu2 iu3 iu4 iu5 iu6 iu7 iu8 iu9 iu10 iu11 iu12 iu13 iu14 iu15 ib0 ib1 ib2 ib3 )
set pgates = ( gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gpb0 gpb1 gpb2 gpb3 )
set ngates = ( gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gnb0 gnb1 gnb2 gnb3 )
set worst_time = 0
set worst_hv = 0
set worst_lv = 0
set worst_reverse = 0

* with PD high the bias stays off, so the run ends soon after the last supply
set states = ( low low low low high high high high )
set asleep = ( 0 0 0 0 1 1 1 1 )
set stops = ( 7.2u 7.2u 7.2u 7.2u 2u 2u 2u 2u )
set worst_off = 0

foreach run 1 2 3 4 5 6 7 8
  set order = $orders[$run]
  alterparam ta = $start_a[$run]
  alterparam td = $start_d[$run]
  alterparam ti = $start_i[$run]
  alterparam asleep = $asleep[$run]
  set stop = $stops[$run]
  reset
  tran 10n $stop 0 20n

  * settling, from the last sample outside the 1 % band
  let settle = 0
  let off_ua = 0
  if $asleep[$run] eq 0
    let outside = abs(i(vmeasp) - $fullscale) gt 0.01 * abs($fullscale)
    let settle = 1e6 * (vecmax(time * outside) - $ready)
    if settle < 0
      let settle = 0
    end
    if vecmax(outside * (time ge ($stop - 1p))) > 0
      let settle = 99
    end
  else
    * in power-down, output and bias current over the last 0.4 us, after the supplies' own transients
    let late = time ge ($stop - 0.4u)
    let off_ua = 1e6 * vecmax(late * abs(i(vmeasp)))
    let bias_off_ua = 1e6 * mean(late * abs(i(vmeasb) - i(vmeasi))) / mean(late)
    if bias_off_ua > off_ua
      let off_ua = bias_off_ua
    end
  end

  * hv gate-source, gate against the diffusion that acts as source
  let p_avdd = v(avdd)
  let p_dvdd = v(dvdd)
  let p_iref = v(iref)
  let p_pd = v(pd)
  let p_vbp = v(vbp)
  let p_vbc = v(vbc)
  let p_vss = v(ground)
  let b_dead = v(xbias.dead)
  let b_kick = v(xbias.kick)
  let b_lowa = v(xbias.lowa)
  let b_lowb = v(xbias.lowb)
  let b_lowr = v(xbias.lowr)
  let b_ncopy = v(xbias.ncopy)
  let b_ndc1 = v(xbias.ndc1)
  let b_ndc2 = v(xbias.ndc2)
  let b_ndp1 = v(xbias.ndp1)
  let b_ndp2 = v(xbias.ndp2)
  let b_nku = v(xbias.nku)
  let b_nls = v(xbias.nls)
  let b_npass = v(xbias.npass)
  let b_nref = v(xbias.nref)
  let b_nsh1 = v(xbias.nsh1)
  let b_nsh2 = v(xbias.nsh2)
  let b_ntop = v(xbias.ntop)
  let b_pass = v(xbias.pass)
  let b_pd_b = v(xbias.pd_b)
  let b_release = v(xbias.release)
  let b_shield = v(xbias.shield)
  let b_sleep = v(xbias.sleep)
  let b_wake = v(xbias.wake)
  let hv = abs(p_avdd - p_vbp)
  foreach pair 'v(xarray.q01pp) - v(vbc)' 'v(xarray.q07mp) - v(vbc)' 'v(xarray.q10pm) - v(vbc)' 'v(xarray.q15mm) - v(vbc)' 'v(xarray.b3pp1) - v(vbc)' 'v(xarray.b0mp) - v(vbc)'
    let next = abs($pair)
    let hv = (hv + next + abs(hv - next)) / 2
  end
  foreach device 'abs(p_vbp - (b_nref + p_avdd + abs(b_nref - p_avdd))/2)' 'abs(p_vbc - (p_vbp + b_nref + abs(p_vbp - b_nref))/2)' 'abs(p_vbp - b_nls)' 'abs(b_pass - (b_nls + p_iref - abs(b_nls - p_iref))/2)' 'abs(p_vbp - (b_ncopy + p_avdd + abs(b_ncopy - p_avdd))/2)' 'abs(b_ncopy - p_vss)'
    let next = $device
    let hv = (hv + next + abs(hv - next)) / 2
  end
  foreach device 'abs(b_ncopy - (p_vbc + p_vss - abs(p_vbc - p_vss))/2)' 'abs(p_vbc - p_avdd)' 'abs(b_sleep - (b_ntop + p_avdd + abs(b_ntop - p_avdd))/2)' 'abs(b_nku - b_ntop)' 'abs(b_kick - b_nku)' 'abs(b_kick - p_vss)'
    let next = $device
    let hv = (hv + next + abs(hv - next)) / 2
  end
  foreach device 'abs(b_ncopy - (b_kick + p_vss - abs(b_kick - p_vss))/2)' 'abs(b_kick - (p_vbc + p_vss - abs(p_vbc - p_vss))/2)' 'abs(p_pd - (b_kick + p_vss - abs(b_kick - p_vss))/2)' 'abs(b_dead - (b_kick + p_vss - abs(b_kick - p_vss))/2)' 'abs(b_release - (p_vbp + p_avdd + abs(p_vbp - p_avdd))/2)' 'abs(b_release - (p_vbc + p_avdd + abs(p_vbc - p_avdd))/2)'
    let next = $device
    let hv = (hv + next + abs(hv - next)) / 2
  end
  foreach device 'abs(b_sleep - (b_release + p_avdd + abs(b_release - p_avdd))/2)' 'abs(b_shield - (b_release + b_lowr + abs(b_release - b_lowr))/2)' 'abs(p_pd - (b_lowr + p_vss - abs(b_lowr - p_vss))/2)' 'abs(b_dead - (b_lowr + p_vss - abs(b_lowr - p_vss))/2)' 'abs(p_pd - (p_iref + p_vss - abs(p_iref - p_vss))/2)' 'abs(b_dead - (p_iref + p_vss - abs(p_iref - p_vss))/2)'
    let next = $device
    let hv = (hv + next + abs(hv - next)) / 2
  end
  foreach device 'abs(b_sleep - (b_npass + p_avdd + abs(b_npass - p_avdd))/2)' 'abs(b_pass - b_npass)' 'abs(p_pd - (b_pass + p_vss - abs(b_pass - p_vss))/2)' 'abs(b_dead - (b_pass + p_vss - abs(b_pass - p_vss))/2)' 'abs(p_pd - (b_pd_b + p_dvdd + abs(b_pd_b - p_dvdd))/2)' 'abs(p_pd - (b_pd_b + p_vss - abs(b_pd_b - p_vss))/2)'
    let next = $device
    let hv = (hv + next + abs(hv - next)) / 2
  end
  foreach device 'abs(b_sleep - (b_wake + p_avdd + abs(b_wake - p_avdd))/2)' 'abs(b_wake - (b_sleep + p_avdd + abs(b_sleep - p_avdd))/2)' 'abs(b_shield - (b_wake + b_lowa + abs(b_wake - b_lowa))/2)' 'abs(b_shield - (b_sleep + b_lowb + abs(b_sleep - b_lowb))/2)' 'abs(p_pd - (b_lowa + p_vss - abs(b_lowa - p_vss))/2)' 'abs(b_dead - (b_lowa + p_vss - abs(b_lowa - p_vss))/2)'
    let next = $device
    let hv = (hv + next + abs(hv - next)) / 2
  end
  foreach device 'abs(b_pd_b - (b_lowb + p_vss - abs(b_lowb - p_vss))/2)' 'abs(b_nsh1 - p_avdd)' 'abs(b_nsh2 - b_nsh1)' 'abs(b_shield - b_nsh2)' 'abs(b_shield - p_vss)' 'abs(b_ndp1 - p_avdd)'
    let next = $device
    let hv = (hv + next + abs(hv - next)) / 2
  end
  foreach device 'abs(b_ndp2 - b_ndp1)' 'abs(b_dead - b_ndp2)' 'abs(p_dvdd - (b_dead + p_vss - abs(b_dead - p_vss))/2)' 'abs(b_dead - b_ndc1)' 'abs(b_ndc1 - b_ndc2)' 'abs(b_ndc2 - p_vss)'
    let next = $device
    let hv = (hv + next + abs(hv - next)) / 2
  end

  * lv gate-source and drain-source
  let lv = abs(v(ioutp) - v(iu1))
  foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    foreach other $pgates[$cell] $ngates[$cell] ioutp ioutn
      let next = abs(v($other) - v($sources[$cell]))
      let lv = (lv + next + abs(lv - next)) / 2
    end
  end

  * lv gate, source and drain to the well on dvdd
  foreach other $pgates $ngates $sources ioutp ioutn
    let next = abs(v($other) - v(dvdd))
    let lv = (lv + next + abs(lv - next)) / 2
  end

  * the wells forward-biased while dvdd is below the switch sources push current into dvdd
  let reverse = 1e3 * vecmax(i(vd))

  let hv_max = vecmax(hv)
  let lv_max = vecmax(lv)
  echo order $order, PD $states[$run]: settled in $&settle us, off $&off_ua uA, hv $&hv_max V, lv $&lv_max V, into dvdd $&reverse mA
  if settle > $worst_time
    set worst_time = $&settle
  end
  if hv_max > $worst_hv
    set worst_hv = $&hv_max
  end
  if lv_max > $worst_lv
    set worst_lv = $&lv_max
  end
  if reverse > $worst_reverse
    set worst_reverse = $&reverse
  end
  if off_ua > $worst_off
    set worst_off = $&off_ua
  end
end

echo time_us = $worst_time
echo hv_vgs_max_v = $worst_hv
echo lv_max_v = $worst_lv
echo dvdd_reverse_ma = $worst_reverse
echo powerdown_off_ua = $worst_off
echo bias_ua = $bias
echo source_margin_v = $source_margin
echo cascode_margin_v = $cascode_margin
.endc
.end
