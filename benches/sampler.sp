* becsar sampler: tracking SNDR, switch resistance, top-plate parasitic, hold droop, body junctions

* The record samples every 45 ns (25 ns tracking, 20 ns hold) instead of every 200 ns to keep
* the run short. Seven cycles in 64 samples put fin at 2.4306 MHz, 0.4% above 31/64 of 5 MS/s.
* Before the record, two 200 ns conversions hold a full-scale input while the p side steps
* its whole DAC down to the floor, for the attenuation, droop and junction figures.
.param period=45n
.param track=25n
.param record=400n
.param fin={7/(64*period)}
.param amplitude={0.6*pow(10, -1/20)}
.param first={record+track+12n}
.param edge=100p

* SUPPLIES
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rref vref_source vref 10
xdecouple1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=1
xdecouple2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=1

* SAMPLE
* Two conversions of 200 ns, then the record's pulse train. The two sources never overlap.
vsample_conv sample_mid 0 pwl(0 {vdd} {track} {vdd} {track+edge} 0 200n 0 {200n+edge} {vdd}
+ {200n+track} {vdd} {200n+track+edge} 0)
vsample_record sample_source sample_mid pulse(0 {vdd} {record} {edge} {edge} {track-edge} {period})
rsample sample_source sample 100

* INPUTS
* The pwl sources set the held levels of the two conversions and hand over to the sine at 405 ns.
vinp_sine inp_mid 0 sin(0.6 {amplitude} {fin} {record})
vinp_step inp_source inp_mid pwl(0 0.6 260n 0.6 261n -0.6 405n -0.6 406n 0)
vinn_sine inn_mid 0 sin(0.6 {-amplitude} {fin} {record})
vinn_step inn_source inn_mid pwl(0 -0.6 200n -0.6 201n 0.6 260n 0.6 261n -0.6 405n -0.6 406n 0)
rinp inp_source vinp 50
rinn inn_source vinn 50

* DAC BITS
* The p side steps every weight in the logic's order, 1 ns apart, 15 ns into each hold.
.param step0=40n
.param step1=240n
vd8 dp8_source 0 pwl(0 0 {step0+0n} 0 {step0+0n+edge} {vdd} 200n {vdd} {200n+edge} 0 {step1+0n} 0 {step1+0n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vd7 dp7_source 0 pwl(0 0 {step0+1n} 0 {step0+1n+edge} {vdd} 200n {vdd} {200n+edge} 0 {step1+1n} 0 {step1+1n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vd6 dp6_source 0 pwl(0 0 {step0+2n} 0 {step0+2n+edge} {vdd} 200n {vdd} {200n+edge} 0 {step1+2n} 0 {step1+2n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vd5 dp5_source 0 pwl(0 0 {step0+3n} 0 {step0+3n+edge} {vdd} 200n {vdd} {200n+edge} 0 {step1+3n} 0 {step1+3n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vd4 dp4_source 0 pwl(0 0 {step0+4n} 0 {step0+4n+edge} {vdd} 200n {vdd} {200n+edge} 0 {step1+4n} 0 {step1+4n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vd3 dp3_source 0 pwl(0 0 {step0+5n} 0 {step0+5n+edge} {vdd} 200n {vdd} {200n+edge} 0 {step1+5n} 0 {step1+5n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vd2 dp2_source 0 pwl(0 0 {step0+6n} 0 {step0+6n+edge} {vdd} 200n {vdd} {200n+edge} 0 {step1+6n} 0 {step1+6n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vd1 dp1_source 0 pwl(0 0 {step0+7n} 0 {step0+7n+edge} {vdd} 200n {vdd} {200n+edge} 0 {step1+7n} 0 {step1+7n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vd0 dp0_source 0 pwl(0 0 {step0+8n} 0 {step0+8n+edge} {vdd} 200n {vdd} {200n+edge} 0 {step1+8n} 0 {step1+8n+edge} {vdd} 400n {vdd} {400n+edge} 0)
rd8 dp8_source dp8 200
rd7 dp7_source dp7 200
rd6 dp6_source dp6 200
rd5 dp5_source dp5 200
rd4 dp4_source dp4 200
rd3 dp3_source dp3 200
rd2 dp2_source dp2 200
rd1 dp1_source dp1 200
rd0 dp0_source dp0 200
vdn dn_source 0 0
rdn dn_source dn 200

* SAMPLER UNDER TEST
xswitchp vinp topp sample vdd 0 sample_switch
xswitchn vinn topn sample vdd 0 sample_switch
xdacp topp vinp sample dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vref vdd 0 cdac
xdacn topn vinn sample dn dn dn dn dn dn dn dn dn vref vdd 0 cdac
* comparator input pair
ccomparatorp topp 0 20f
ccomparatorn topn 0 20f

* RESISTANCE SWEEP
* A separate switch, tracking, with its top held 1 mV above vin.
vron_in ron_in 0 0.6
vron_probe ron_top ron_in 1m
vron_sample ron_sample 0 {vdd}
xswitchron ron_in ron_top ron_sample vdd 0 sample_switch

.control
set num_threads=1

* SWITCH RESISTANCE
dc vron_in 0 1.2 0.01
let ron = 1m/abs(i(vron_probe))
meas dc ron_max_ohm max ron
if ron_max_ohm > 0
  echo "ron_max_ohm = $&ron_max_ohm"
end

* TRANSIENT
save v(topp) v(topn) v(vinp) v(vinn) v(vdd) v(vref) v(xswitchp.nbody) v(xswitchp.nwell) v(xswitchn.nbody) v(xswitchn.nwell)
tran 0.1n 3363n 0 0.2n

* FULL SCALE AND ATTENUATION
meas tran held_top_p find v(topp) at=33n
let vdiff = v(topp) - v(topn)
meas tran held_diff find vdiff at=33n
meas tran floor_top_p find v(topp) at=99n
meas tran vref_held find v(vref) at=99n
let swing = held_top_p - floor_top_p
if swing > 0.9 and held_diff > 0.9
  let cp_ratio_pct = 100*(vref_held*511/512/swing - 1)
  let full_scale_vpp = 2*1.2*(swing*512/511)/held_diff
  let floor_mv = 1000*floor_top_p
  echo "cp_ratio_pct = $&cp_ratio_pct"
  echo "full_scale_vpp = $&full_scale_vpp"
  echo "floor_mv = $&floor_mv"
end

* HOLD DROOP
* Last 100 ns of each conversion, vin at 1.2 V in the first and at 0 V in the second.
meas tran droop_start_high find v(topp) at=99.5n
meas tran droop_end_high find v(topp) at=199.5n
meas tran droop_start_low find v(topp) at=299.5n
meas tran droop_end_low find v(topp) at=399.5n
let lsb = 2.4/1024
let droop_high = abs(droop_end_high - droop_start_high)/lsb
let droop_low = abs(droop_end_low - droop_start_low)/lsb
let droop_lsb = droop_high
if droop_low > droop_high
  let droop_lsb = droop_low
end
echo "droop_lsb = $&droop_lsb"

* BODY JUNCTIONS
* Forward bias of the n-diffusion to p-well, p-diffusion to n-well, p-well to deep n-well
* and n-well to substrate junctions of both switches.
let forward = v(xswitchp.nbody) - v(vinp)
let next = v(xswitchp.nbody) - v(topp)
let forward = 0.5*(forward + next + abs(forward - next))
let next = v(vinp) - v(xswitchp.nwell)
let forward = 0.5*(forward + next + abs(forward - next))
let next = v(topp) - v(xswitchp.nwell)
let forward = 0.5*(forward + next + abs(forward - next))
let next = v(xswitchp.nbody) - v(vdd)
let forward = 0.5*(forward + next + abs(forward - next))
let next = -v(xswitchp.nwell)
let forward = 0.5*(forward + next + abs(forward - next))
let next = v(xswitchn.nbody) - v(vinn)
let forward = 0.5*(forward + next + abs(forward - next))
let next = v(xswitchn.nbody) - v(topn)
let forward = 0.5*(forward + next + abs(forward - next))
let next = v(vinn) - v(xswitchn.nwell)
let forward = 0.5*(forward + next + abs(forward - next))
let next = v(topn) - v(xswitchn.nwell)
let forward = 0.5*(forward + next + abs(forward - next))
let next = v(xswitchn.nbody) - v(vdd)
let forward = 0.5*(forward + next + abs(forward - next))
let next = -v(xswitchn.nwell)
let forward = 0.5*(forward + next + abs(forward - next))
let junction_fwd_mv = 1000*vecmax(forward)
echo "junction_fwd_mv = $&junction_fwd_mv"

* HELD RECORD
* capture at first + (k + 2) period, as in the parameters above
let first = 437n
let period = 45n
let held = vector(64)
let k = 0
while k < 64
  let capture = first + (k + 2)*period
  meas tran held_now find vdiff at=$&capture
  let held[k] = held_now
  let k = k + 1
end
setplot new
let held = tran1.held
wrdata held.txt held
.endc
.end
