FOGS full-scale output current at code 255
.include benches/harness.spice
.include benches/stimulus/fullscale.spice

.save i(vsensep) v(ioutp) v(xdut.iu1) v(xdut.gp1) v(xdut.gn1) v(xdut.gp2) v(xdut.gn2) v(xdut.gp3) v(xdut.gn3) v(xdut.gp4) v(xdut.gn4) v(xdut.gp5) v(xdut.gn5) v(xdut.gp6) v(xdut.gn6) v(xdut.gp7) v(xdut.gn7) v(xdut.gp8) v(xdut.gn8) v(xdut.gp9) v(xdut.gn9) v(xdut.gp10) v(xdut.gn10) v(xdut.gp11) v(xdut.gn11) v(xdut.gp12) v(xdut.gn12) v(xdut.gp13) v(xdut.gn13) v(xdut.gp14) v(xdut.gn14) v(xdut.gp15) v(xdut.gn15) v(xdut.gpb0) v(xdut.gnb0) v(xdut.gpb1) v(xdut.gnb1) v(xdut.gpb2) v(xdut.gnb2) v(xdut.gpb3) v(xdut.gnb3) 
* reltol=1e-3 in place of 1e-4 moved current_ma by less than 0.1 uA and switch_margin_v by
* 10 uV over the three corners, for 40 % less CPU time
.option reltol=1e-3
.tran 20p 12.6n 0 200p

.control
set num_threads=1
run
let outp_average = 1e30
meas tran outp_average avg i(vsensep) from=11.5n to=12.5n
let current_ma = outp_average*1e3

* gate pairs checked before the second and third falling edges
let check_at = vector(2)
let check_at[0] = 7.4e-9
let check_at[1] = 12.4e-9
if outp_average lt 1e29
  echo current_ma = $&current_ma
end

* largest output against the threshold of an on switch, at the end of the hold (R12)
let output_v = 1e30
meas tran output_v max v(ioutp) from=11.5n to=12.5n
let switch_vth_v = abs(@n.xdut.xswitch.xp1.nsg13_lv_pmos[vth])
let switch_vdsat_v = abs(@n.xdut.xswitch.xp1.nsg13_lv_pmos[vdss])
let switch_vsd_v = v(xdut.iu1)[length(time) - 1] - v(ioutp)[length(time) - 1]
if output_v lt 1e29
  let switch_margin_v = switch_vth_v - output_v
  let switch_saturation_v = switch_vsd_v - switch_vdsat_v
  echo output_v = $&output_v
  echo switch_vth_v = $&switch_vth_v
  echo switch_margin_v = $&switch_margin_v
  echo switch_saturation_v = $&switch_saturation_v
end
.endc
.include benches/gate_pairs.spice
.end
