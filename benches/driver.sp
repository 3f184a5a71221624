FOGS driver timing: fogs_driver alone with its switches, wire loads and element currents

* tdata is the data edge after the rising CLK edge, 50 % to 50 %, and wire the load of each gate line
.param tdata=0.5n wire=10f lsb=15.686u
.csparam dvdd={dvdd}
.csparam tdata={tdata}

vd DVDD 0 {dvdd}
va AVDD 0 {vdd}

* clock and data through 50 ohm, every input toggling each period
vclk clk_source 0 pulse(0 {dvdd} 0.5n 0.1n 0.1n 2.4n 5n)
rclk clk_source CLK 50
vpd pd_source 0 0
rpd pd_source PD 50
vdata data_source 0 pulse(0 {dvdd} {0.5n+tdata} 0.1n 0.1n 4.9n 10n)
rt1 data_source T1 50
rt2 data_source T2 50
rt3 data_source T3 50
rt4 data_source T4 50
rt5 data_source T5 50
rt6 data_source T6 50
rt7 data_source T7 50
rt8 data_source T8 50
rt9 data_source T9 50
rt10 data_source T10 50
rt11 data_source T11 50
rt12 data_source T12 50
rt13 data_source T13 50
rt14 data_source T14 50
rt15 data_source T15 50
rb0 data_source B0 50
rb1 data_source B1 50
rb2 data_source B2 50
rb3 data_source B3 50

xdut DVDD 0 CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3 fogs_driver

* switches fed from AVDD by their element currents, into 75 ohm
xswitch DVDD CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15 CSB0 CSB1 CSB2 CSB3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3
+ IOUTP IOUTN fogs_switch
icu1 AVDD CS1 {16*lsb}
icu2 AVDD CS2 {16*lsb}
icu3 AVDD CS3 {16*lsb}
icu4 AVDD CS4 {16*lsb}
icu5 AVDD CS5 {16*lsb}
icu6 AVDD CS6 {16*lsb}
icu7 AVDD CS7 {16*lsb}
icu8 AVDD CS8 {16*lsb}
icu9 AVDD CS9 {16*lsb}
icu10 AVDD CS10 {16*lsb}
icu11 AVDD CS11 {16*lsb}
icu12 AVDD CS12 {16*lsb}
icu13 AVDD CS13 {16*lsb}
icu14 AVDD CS14 {16*lsb}
icu15 AVDD CS15 {16*lsb}
icb3 AVDD CSB3 {8*lsb}
icb2 AVDD CSB2 {4*lsb}
icb1 AVDD CSB1 {2*lsb}
icb0 AVDD CSB0 {lsb}
rloadp IOUTP 0 75
rloadn IOUTN 0 75

* gate-line wire loads, as in fogs_core
xwgp1 GP1 0 cparasitic c={wire}
xwgp2 GP2 0 cparasitic c={wire}
xwgp3 GP3 0 cparasitic c={wire}
xwgp4 GP4 0 cparasitic c={wire}
xwgp5 GP5 0 cparasitic c={wire}
xwgp6 GP6 0 cparasitic c={wire}
xwgp7 GP7 0 cparasitic c={wire}
xwgp8 GP8 0 cparasitic c={wire}
xwgp9 GP9 0 cparasitic c={wire}
xwgp10 GP10 0 cparasitic c={wire}
xwgp11 GP11 0 cparasitic c={wire}
xwgp12 GP12 0 cparasitic c={wire}
xwgp13 GP13 0 cparasitic c={wire}
xwgp14 GP14 0 cparasitic c={wire}
xwgp15 GP15 0 cparasitic c={wire}
xwgpb0 GPB0 0 cparasitic c={wire}
xwgpb1 GPB1 0 cparasitic c={wire}
xwgpb2 GPB2 0 cparasitic c={wire}
xwgpb3 GPB3 0 cparasitic c={wire}
xwgn1 GN1 0 cparasitic c={wire}
xwgn2 GN2 0 cparasitic c={wire}
xwgn3 GN3 0 cparasitic c={wire}
xwgn4 GN4 0 cparasitic c={wire}
xwgn5 GN5 0 cparasitic c={wire}
xwgn6 GN6 0 cparasitic c={wire}
xwgn7 GN7 0 cparasitic c={wire}
xwgn8 GN8 0 cparasitic c={wire}
xwgn9 GN9 0 cparasitic c={wire}
xwgn10 GN10 0 cparasitic c={wire}
xwgn11 GN11 0 cparasitic c={wire}
xwgn12 GN12 0 cparasitic c={wire}
xwgn13 GN13 0 cparasitic c={wire}
xwgn14 GN14 0 cparasitic c={wire}
xwgn15 GN15 0 cparasitic c={wire}
xwgnb0 GNB0 0 cparasitic c={wire}
xwgnb1 GNB1 0 cparasitic c={wire}
xwgnb2 GNB2 0 cparasitic c={wire}
xwgnb3 GNB3 0 cparasitic c={wire}

* output resistance probes, open while vprobe is 0 V, push 400 uA per volt into every gate line
vprobe probe 0 0
ggp1 0 GP1 probe 0 400u
ggp2 0 GP2 probe 0 400u
ggp3 0 GP3 probe 0 400u
ggp4 0 GP4 probe 0 400u
ggp5 0 GP5 probe 0 400u
ggp6 0 GP6 probe 0 400u
ggp7 0 GP7 probe 0 400u
ggp8 0 GP8 probe 0 400u
ggp9 0 GP9 probe 0 400u
ggp10 0 GP10 probe 0 400u
ggp11 0 GP11 probe 0 400u
ggp12 0 GP12 probe 0 400u
ggp13 0 GP13 probe 0 400u
ggp14 0 GP14 probe 0 400u
ggp15 0 GP15 probe 0 400u
ggpb0 0 GPB0 probe 0 400u
ggpb1 0 GPB1 probe 0 400u
ggpb2 0 GPB2 probe 0 400u
ggpb3 0 GPB3 probe 0 400u
ggn1 0 GN1 probe 0 400u
ggn2 0 GN2 probe 0 400u
ggn3 0 GN3 probe 0 400u
ggn4 0 GN4 probe 0 400u
ggn5 0 GN5 probe 0 400u
ggn6 0 GN6 probe 0 400u
ggn7 0 GN7 probe 0 400u
ggn8 0 GN8 probe 0 400u
ggn9 0 GN9 probe 0 400u
ggn10 0 GN10 probe 0 400u
ggn11 0 GN11 probe 0 400u
ggn12 0 GN12 probe 0 400u
ggn13 0 GN13 probe 0 400u
ggn14 0 GN14 probe 0 400u
ggn15 0 GN15 probe 0 400u
ggnb0 0 GNB0 probe 0 400u
ggnb1 0 GNB1 probe 0 400u
ggnb2 0 GNB2 probe 0 400u
ggnb3 0 GNB3 probe 0 400u

* the transient starts with every latch in the state of its input at time 0 (low), because a
* latch left to the solver can settle at its metastable point
.ic v(xdut.xu1.master)=0 v(xdut.xu1.master_q)=0 v(xdut.xu1.slave)=0
.ic v(xdut.xu2.master)=0 v(xdut.xu2.master_q)=0 v(xdut.xu2.slave)=0
.ic v(xdut.xu3.master)=0 v(xdut.xu3.master_q)=0 v(xdut.xu3.slave)=0
.ic v(xdut.xu4.master)=0 v(xdut.xu4.master_q)=0 v(xdut.xu4.slave)=0
.ic v(xdut.xu5.master)=0 v(xdut.xu5.master_q)=0 v(xdut.xu5.slave)=0
.ic v(xdut.xu6.master)=0 v(xdut.xu6.master_q)=0 v(xdut.xu6.slave)=0
.ic v(xdut.xu7.master)=0 v(xdut.xu7.master_q)=0 v(xdut.xu7.slave)=0
.ic v(xdut.xu8.master)=0 v(xdut.xu8.master_q)=0 v(xdut.xu8.slave)=0
.ic v(xdut.xu9.master)=0 v(xdut.xu9.master_q)=0 v(xdut.xu9.slave)=0
.ic v(xdut.xu10.master)=0 v(xdut.xu10.master_q)=0 v(xdut.xu10.slave)=0
.ic v(xdut.xu11.master)=0 v(xdut.xu11.master_q)=0 v(xdut.xu11.slave)=0
.ic v(xdut.xu12.master)=0 v(xdut.xu12.master_q)=0 v(xdut.xu12.slave)=0
.ic v(xdut.xu13.master)=0 v(xdut.xu13.master_q)=0 v(xdut.xu13.slave)=0
.ic v(xdut.xu14.master)=0 v(xdut.xu14.master_q)=0 v(xdut.xu14.slave)=0
.ic v(xdut.xu15.master)=0 v(xdut.xu15.master_q)=0 v(xdut.xu15.slave)=0
.ic v(xdut.xb0.master)=0 v(xdut.xb0.master_q)=0 v(xdut.xb0.slave)=0
.ic v(xdut.xb1.master)=0 v(xdut.xb1.master_q)=0 v(xdut.xb1.slave)=0
.ic v(xdut.xb2.master)=0 v(xdut.xb2.master_q)=0 v(xdut.xb2.slave)=0
.ic v(xdut.xb3.master)=0 v(xdut.xb3.master_q)=0 v(xdut.xb3.slave)=0
.ic v(xdut.xdum.master)=0 v(xdut.xdum.master_q)=0 v(xdut.xdum.slave)=0

.save i(vd) i(vclk) i(vdata) v(CLK) v(xdut.ckn) v(xdut.ck) v(GP1) v(GN1) v(GP2) v(GN2) v(GP3) v(GN3) v(GP4) v(GN4) v(GP5) v(GN5) v(GP6) v(GN6) v(GP7) v(GN7) v(GP8) v(GN8) v(GP9) v(GN9) v(GP10) v(GN10) v(GP11) v(GN11) v(GP12) v(GN12) v(GP13) v(GN13) v(GP14) v(GN14) v(GP15) v(GN15) v(GPB0) v(GNB0) v(GPB1) v(GNB1) v(GPB2) v(GNB2) v(GPB3) v(GNB3)
+ v(CS1) v(CS2) v(CS3) v(CS4) v(CS5) v(CS6) v(CS7) v(CS8) v(CS9) v(CS10) v(CS11) v(CS12) v(CS13) v(CS14) v(CS15) v(CSB0) v(CSB1) v(CSB2) v(CSB3)

.control
set num_threads=1
set elements = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 b0 b1 b2 b3 )
let failures = 0
let unset = 1e30

* output resistances, 50 mV over the current that moves a line 50 mV off its rail
* the operating point holds each latch in whichever state the solver found, and the two
* drivers of an element are equal, so its low line gives the pull-down and its high line the pull-up
let pull_down = vector(19)
let pull_up = vector(19)
let gate_faults_op = 0
let lo = 0.1*dvdd
let hi = 0.9*dvdd
foreach sweep 1 2
  if $sweep eq 1
    dc vprobe 0 1 0.005
  else
    dc vprobe 0 -0.1 -0.0005
  end
  let index = 0
  foreach k $elements
    if v(gp$k)[0] lt lo & v(gn$k)[0] gt hi
      set low = gp
      set high = gn
    else
      set low = gn
      set high = gp
      let gate_faults_op = gate_faults_op + not (v(gn$k)[0] lt lo & v(gp$k)[0] gt hi)
    end
    let probe_at = unset
    if $sweep eq 1
      let shift = v($low$k) - v($low$k)[0]
      meas dc probe_at when shift=0.05 cross=1
      let pull_down[index] = 0.05/(probe_at*400e-6)
    else
      let shift = v($high$k)[0] - v($high$k)
      meas dc probe_at when shift=0.05 cross=1
      let pull_up[index] = -0.05/(probe_at*400e-6)
    end
    let failures = failures + (probe_at ge unset)
    let index = index + 1
  end
end
let rdown_unary_ohm = vecmax(pull_down[0,14])
let rup_unary_ohm = vecmax(pull_up[0,14])
set resistances = ( $&rdown_unary_ohm $&rup_unary_ohm )
foreach index 18 17 16 15
  let resistance = pull_down[$index]
  set resistances = ( $resistances $&resistance )
  let resistance = pull_up[$index]
  set resistances = ( $resistances $&resistance )
end
set gate_faults_op = $&gate_faults_op
set failures_dc = $&failures

* clocked run, latches set by .ic
tran 5p 20n 0 5p
let failures = $failures_dc
let unset = 1e30
let lo = 0.1*dvdd
let hi = 0.9*dvdd
let top = 0.99*dvdd
let half = dvdd/2
let gate_faults_op = $gate_faults_op
foreach k $elements
  let gate_faults_op = gate_faults_op + not (v(gp$k)[0] gt hi & v(gn$k)[0] lt lo)
end

* latching edges at the port, D rising then D falling
let edges = vector(2)
let edge = unset
meas tran edge when v(clk)=$&half fall=3
let edges[0] = edge
let edge = unset
meas tran edge when v(clk)=$&half fall=4
let edges[1] = edge
let failures = failures + (edges[0] ge unset) + (edges[1] ge unset)

let delays = vector(38)
let crossings = vector(38)
let falls = vector(38)
let rises = vector(38)
let fall_times = vector(38)
let rise_times = vector(38)
let splits = vector(2)
let source_rises = vector(38)
let off_rail = vector(76)
let latch_errors = 0
set falling = ( gp gn )
set rising = ( gn gp )
let index = 0
foreach side 1 2
  let edge = edges[$side - 1]
  let before = edge - 0.5e-9
  let window = edge - 3e-9
  let after = edge + 0.9e-9

  * CKN rises, then CK falls
  let early = edge - 0.2e-9
  let ckn_at = unset
  meas tran ckn_at when v(xdut.ckn)=$&half rise=1 td=$&early
  let ck_at = unset
  meas tran ck_at when v(xdut.ck)=$&half fall=1 td=$&early
  let failures = failures + (ckn_at ge unset) + (ck_at ge unset)
  let splits[$side - 1] = (ck_at - ckn_at)*1e12

  foreach k $elements
    let difference = v(gp$k) - v(gn$k)
    let instant = unset
    meas tran instant when difference=0 cross=1 td=$&edge
    let failures = failures + (instant ge unset)
    let delays[index] = (instant - edge)*1e12
    let level = unset
    meas tran level find v(gp$k) at=$&instant
    let crossings[index] = level
    let source_at = unset
    meas tran source_at find v(cs$k) at=$&instant
    let source_before = unset
    meas tran source_before find v(cs$k) at=$&before
    let source_rises[index] = (source_at - source_before)*1e3
    let fall_at = unset
    meas tran fall_at when v($falling[$side]$k)=$&lo fall=1 td=$&edge
    let falls[index] = (fall_at - edge)*1e12
    let rise_at = unset
    meas tran rise_at when v($rising[$side]$k)=$&top rise=1 td=$&edge
    let rises[index] = (rise_at - edge)*1e12
    let fall_start = unset
    meas tran fall_start when v($falling[$side]$k)=$&hi fall=1 td=$&edge
    let fall_times[index] = (fall_at - fall_start)*1e12
    let rise_start = unset
    meas tran rise_start when v($rising[$side]$k)=$&lo rise=1 td=$&edge
    let rise_stop = unset
    meas tran rise_stop when v($rising[$side]$k)=$&hi rise=1 td=$&edge
    let rise_times[index] = (rise_stop - rise_start)*1e12
    let failures = failures + (fall_start ge unset) + (rise_start ge unset) + (rise_stop ge unset)
    let failures = failures + (level ge unset) + (source_at ge unset) + (source_before ge unset)
    let failures = failures + (fall_at ge unset) + (rise_at ge unset)

    * off the rails while the master is open, and at the right rail after the edge
    let slot = 2*index
    foreach line gp gn
      let highest = unset
      meas tran highest max v($line$k) from=$&window to=$&edge
      let lowest = unset
      meas tran lowest min v($line$k) from=$&window to=$&edge
      let failures = failures + (highest ge unset) + (lowest ge unset)
      let low_side = highest
      let high_side = dvdd - lowest
      let off_rail[slot] = (low_side + high_side - abs(low_side - high_side))/2
      let slot = slot + 1
    end
    let settled = unset
    meas tran settled find v($falling[$side]$k) at=$&after
    let failures = failures + (settled ge unset)
    let latch_errors = latch_errors + (settled gt lo)
    let index = index + 1
  end
end

* dvdd power over two periods, input charge per rising edge
let supply = unset
meas tran supply avg i(vd) from=5.55n to=15.55n
let clock_start = 10.5e-9
let clock_stop = 12.5e-9
let clock_charge = unset
meas tran clock_charge integ i(vclk) from=$&clock_start to=$&clock_stop
let data_start = 10.5e-9 + tdata
let data_stop = data_start + 1e-9
let data_charge = unset
meas tran data_charge integ i(vdata) from=$&data_start to=$&data_stop
let failures = failures + (supply ge unset) + (clock_charge ge unset) + (data_charge ge unset)

if failures gt 0
  echo driver testbench: $&failures measures failed, no figures printed
  quit 1
end

let skew_rise = vecmax(delays[0,18]) - vecmin(delays[0,18])
let skew_fall = vecmax(delays[19,37]) - vecmin(delays[19,37])
let skew_ps = (skew_rise + skew_fall + abs(skew_rise - skew_fall))/2
let delay_unary_rise_ps = mean(delays[0,14])
let delay_unary_fall_ps = mean(delays[19,33])
let binary_offset = abs(delays[15,18] - delay_unary_rise_ps)
let binary_offset_ps = vecmax(binary_offset)
let binary_offset = abs(delays[34,37] - delay_unary_fall_ps)
if vecmax(binary_offset) gt binary_offset_ps
  let binary_offset_ps = vecmax(binary_offset)
end
let delay_min_ps = vecmin(delays)
let delay_max_ps = vecmax(delays)
let crossing_max_v = vecmax(crossings)
let crossing_min_v = vecmin(crossings)
let crossing_max_fraction = crossing_max_v/dvdd
let gate_fall_ps = vecmax(falls)
let gate_rise_ps = vecmax(rises)
let gate_fall_time_ps = vecmax(fall_times)
let gate_rise_time_ps = vecmax(rise_times)
let clock_split_ps = vecmax(splits)
let source_rise_mv = vecmax(source_rises)
let off_rail_pct = vecmax(off_rail)/dvdd*100
let gate_faults = mean(off_rail gt lo)*length(off_rail) + latch_errors
let dvdd_power_mw = -supply*dvdd*1e3
let clk_input_ff = -clock_charge/dvdd*1e15
let data_input_ff = -data_charge/19/dvdd*1e15

echo gate_faults_op = $&gate_faults_op
echo delay_unary_rise_ps = $&delay_unary_rise_ps
echo delay_unary_fall_ps = $&delay_unary_fall_ps
echo delay_min_ps = $&delay_min_ps
echo delay_max_ps = $&delay_max_ps
echo skew_ps = $&skew_ps
echo binary_offset_ps = $&binary_offset_ps
echo clock_split_ps = $&clock_split_ps
echo crossing_max_v = $&crossing_max_v
echo crossing_max_fraction = $&crossing_max_fraction
echo crossing_min_v = $&crossing_min_v
echo gate_fall_ps = $&gate_fall_ps
echo gate_rise_ps = $&gate_rise_ps
echo gate_fall_time_ps = $&gate_fall_time_ps
echo gate_rise_time_ps = $&gate_rise_time_ps
echo source_rise_mv = $&source_rise_mv
echo off_rail_pct = $&off_rail_pct
echo latch_errors = $&latch_errors
echo gate_faults = $&gate_faults
echo dvdd_power_mw = $&dvdd_power_mw
echo clk_input_ff = $&clk_input_ff
echo data_input_ff = $&data_input_ff
echo rdown_unary_ohm = $resistances[1]
echo rup_unary_ohm = $resistances[2]
echo rdown_b3_ohm = $resistances[3]
echo rup_b3_ohm = $resistances[4]
echo rdown_b2_ohm = $resistances[5]
echo rup_b2_ohm = $resistances[6]
echo rdown_b1_ohm = $resistances[7]
echo rup_b1_ohm = $resistances[8]
echo rdown_b0_ohm = $resistances[9]
echo rup_b0_ohm = $resistances[10]
.endc
.end
