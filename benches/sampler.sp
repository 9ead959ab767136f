* becsar sampler: tracking SNDR, switch resistance, top-plate parasitic, hold droop, body junctions, device stress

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
* The run starts while tracking, so the boosted nodes start from a charged boost capacitor.
xswitchp vinp topp sample vdd 0 sample_switch
xswitchn vinn topn sample vdd 0 sample_switch
xdacp topp vinp sample dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vref vdd 0 cdac
xdacn topn vinn sample dn dn dn dn dn dn dn dn dn vref vdd 0 cdac
* comparator input pair
ccomparatorp topp 0 20f
ccomparatorn topn 0 20f
.ic v(xswitchp.boost)={1.2+vdd} v(xswitchp.gate)={1.2+vdd} v(xswitchp.pgate)=1.2
.ic v(xswitchn.boost)={vdd} v(xswitchn.gate)={vdd} v(xswitchn.pgate)=0

* RESISTANCE SWEEP
* Two further switches track from 20 ns with their top plates held 1 mV above and 1 mV below
* a slow ramp of vin. The boost only exists in a transient, so the sweep is a 100 ns ramp
* inside the main run, and the difference of the two currents cancels the displacement
* current of the switch capacitances.
vron_in ron_in 0 pwl(0 0 30n 0 130n 1.2)
vron_above ron_above ron_in 1m
vron_below ron_below ron_in -1m
vron_sample ron_sample 0 pwl(0 0 20n 0 {20n+edge} {vdd})
xswitchabove ron_in ron_above ron_sample vdd 0 sample_switch
xswitchbelow ron_in ron_below ron_sample vdd 0 sample_switch

* At ngspice's default tolerances the simulator's own error sets the SNDR near 65 to 70 dB
* and understates the stress, so the tolerances are tightened here.
.options reltol=1e-5

.control
set num_threads=1

* TRANSIENT
save v(topp) v(topn) v(vinp) v(vinn) v(vdd) v(vref) v(sample) i(vron_above) i(vron_below)
foreach side p n
  save v(xswitch{$side}.gate) v(xswitch{$side}.boost) v(xswitch{$side}.bottom)
  save v(xswitch{$side}.pgate) v(xswitch{$side}.gate_mid) v(xswitch{$side}.hold)
  save v(xswitch{$side}.ground)
end
tran 0.1n 3363n 0 0.2n

* SWITCH RESISTANCE
let conductance = (i(vron_below) - i(vron_above))/2m
meas tran conductance_min min conductance from=31n to=129n
if conductance_min > 0
  let ron_max_ohm = 1/conductance_min
  echo "ron_max_ohm = $&ron_max_ohm"
end

* TURN-OFF
* From sample at half vdd to the gate within 0.4 V of vin, at the second conversion, which
* has a charged boost capacitor and a full-scale input on the p side.
meas tran vin_high find v(vinp) at=224n
let gate_off = vin_high + 0.4
let vdd_half = 0.5*vecmax(v(vdd))
meas tran sample_fall when v(sample)=$&vdd_half fall=1 td=210n
meas tran gate_fall when v(xswitchp.gate)=$&gate_off fall=1 td=210n
let turn_off_ps = 1e12*(gate_fall - sample_fall)
if turn_off_ps > 0
  echo "turn_off_ps = $&turn_off_ps"
end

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
* The first conversion starts from a forced operating point, so this and the stress figure
* are taken from the second conversion on, which begins with a full-scale step.
* Forward bias of every junction whose two sides can move apart: n-diffusion to p-well,
* p-well to deep n-well, p-diffusion to the n-well on the boosted plate and to the n-well
* of xmpr, the boosted n-well to substrate, and n-diffusion on internal nodes to substrate.
let forward = -v(vdd)
foreach side p n
  let vin = v(vin{$side})
  let top = v(top{$side})
  let body = v(xswitch{$side}.bottom)
  let boost = v(xswitch{$side}.boost)
  let forward = 0.5*(forward + (body - vin) + abs(forward - (body - vin)))
  let forward = 0.5*(forward + (body - top) + abs(forward - (body - top)))
  let forward = 0.5*(forward + (body - v(vdd)) + abs(forward - (body - v(vdd))))
  let forward = 0.5*(forward + (v(vdd) - boost) + abs(forward - (v(vdd) - boost)))
  let forward = 0.5*(forward + (v(xswitch{$side}.gate) - boost) + abs(forward - (v(xswitch{$side}.gate) - boost)))
  let forward = 0.5*(forward + (v(xswitch{$side}.pgate) - v(vdd)) + abs(forward - (v(xswitch{$side}.pgate) - v(vdd))))
  let forward = 0.5*(forward - boost + abs(forward + boost))
  let forward = 0.5*(forward - v(xswitch{$side}.bottom) + abs(forward + v(xswitch{$side}.bottom)))
  let forward = 0.5*(forward - v(xswitch{$side}.gate) + abs(forward + v(xswitch{$side}.gate)))
  let forward = 0.5*(forward - v(xswitch{$side}.pgate) + abs(forward + v(xswitch{$side}.pgate)))
end
meas tran forward_max max forward from=200n
let junction_fwd_mv = 1000*forward_max
echo "junction_fwd_mv = $&junction_fwd_mv"

* DEVICE STRESS
* Largest gate-source, gate-drain or drain-source voltage of any device. Devices on the rails
* alone see vdd, which starts the search.
let stress = v(vdd)
foreach side p n
  let vin = v(vin{$side})
  let top = v(top{$side})
  let gate = v(xswitch{$side}.gate)
  let boost = v(xswitch{$side}.boost)
  let bottom = v(xswitch{$side}.bottom)
  let pgate = v(xswitch{$side}.pgate)
  let middle = v(xswitch{$side}.gate_mid)
  let late = v(xswitch{$side}.ground)
  let hold = v(xswitch{$side}.hold)
  let stress = 0.5*(stress + abs(gate - vin) + abs(stress - abs(gate - vin)))
  let stress = 0.5*(stress + abs(gate - top) + abs(stress - abs(gate - top)))
  let stress = 0.5*(stress + abs(top - vin) + abs(stress - abs(top - vin)))
  let stress = 0.5*(stress + abs(gate - v(vdd)) + abs(stress - abs(gate - v(vdd))))
  let stress = 0.5*(stress + abs(boost - v(vdd)) + abs(stress - abs(boost - v(vdd))))
  let stress = 0.5*(stress + abs(gate - boost) + abs(stress - abs(gate - boost)))
  let stress = 0.5*(stress + abs(pgate - gate) + abs(stress - abs(pgate - gate)))
  let stress = 0.5*(stress + abs(pgate - boost) + abs(stress - abs(pgate - boost)))
  let stress = 0.5*(stress + abs(pgate - bottom) + abs(stress - abs(pgate - bottom)))
  let stress = 0.5*(stress + abs(gate - bottom) + abs(stress - abs(gate - bottom)))
  let stress = 0.5*(stress + abs(bottom - vin) + abs(stress - abs(bottom - vin)))
  let stress = 0.5*(stress + abs(v(sample) - pgate) + abs(stress - abs(v(sample) - pgate)))
  let stress = 0.5*(stress + abs(v(sample) - bottom) + abs(stress - abs(v(sample) - bottom)))
  let stress = 0.5*(stress + abs(late - bottom) + abs(stress - abs(late - bottom)))
  let stress = 0.5*(stress + abs(gate - middle) + abs(stress - abs(gate - middle)))
  let stress = 0.5*(stress + abs(v(vdd) - middle) + abs(stress - abs(v(vdd) - middle)))
  let stress = 0.5*(stress + abs(pgate - v(vdd)) + abs(stress - abs(pgate - v(vdd))))
  let stress = 0.5*(stress + abs(hold - middle) + abs(stress - abs(hold - middle)))
  let stress = 0.5*(stress + abs(bottom) + abs(stress - abs(bottom)))
end
meas tran stress_peak max stress from=200n
let stress_max_v = stress_peak
echo "stress_max_v = $&stress_max_v"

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
