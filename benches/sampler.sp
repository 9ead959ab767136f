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
xdecouple1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1
xdecouple2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1

* SAMPLE
* Two conversions of 200 ns, then the record's pulse train. The two sources never overlap.
vsample_conv sample_mid 0 pwl(0 {vdd} {track} {vdd} {track+edge} 0 200n 0 {200n+edge} {vdd}
+ {200n+track} {vdd} {200n+track+edge} 0)
vsample_record sample_source sample_mid pulse(0 {vdd} {record} {edge} {edge} {track-edge} {period})
rsample sample_source sample 100

* INPUTS
* The pwl sources set the held levels of the two conversions and hand over to the sine at 406 ns,
* where the sine starts, so neither input leaves the 0 to 1.2 V range.
vinp_sine inp_mid 0 sin(0.6 {amplitude} {fin} {record+6n})
vinp_step inp_source inp_mid pwl(0 0.6 260n 0.6 261n -0.6 405n -0.6 406n 0)
vinn_sine inn_mid 0 sin(0.6 {-amplitude} {fin} {record+6n})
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
  save v(xswitch{$side}.pgate) v(xswitch{$side}.ground)
  save v(xswitch{$side}.hold) v(xswitch{$side}.sample_late)
  save v(xdac{$side}.vref_group)
  foreach weight 0 1 2 3 4 5 6 7 8
    save v(xdac{$side}.bottom{$weight})
  end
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

* BODY RELEASE
* From sample at half vdd to the bottom plate at half of vin, at the start of the second
* conversion on the p side, where vin is 1.2 V.
meas tran sample_rise when v(sample)=$&vdd_half rise=1 td=190n
let plate_half = 0.5*vin_high
meas tran plate_rise when v(xswitchp.bottom)=$&plate_half rise=1 td=200n
let release_ns = 1e9*(plate_rise - sample_rise)
if release_ns > 0
  echo "release_ns = $&release_ns"
end

* SWITCH DEVICES
* Every device of the switch in the order of the cell, by drain, gate, source and body, then
* 1 for an NMOS and 1 for a 5 V device. The figures below are taken from the second conversion
* on, which begins with a full-scale step, because the first starts from a forced operating
* point.
set devices = ( xh1p xh1n xl1p xl1n xl2p xl2n xmbh xmt xmg xmin xmd xmpb xmps xmpk xmn )
set drains = ( hold hold sample_late sample_late ground ground bottom boost gate bottom gate pgate pgate pgate top )
set gates = ( sample sample hold hold sample_late sample_late ground gate pgate gate hold gate sample gate gate )
set sources = ( vdd vss vdd vss vdd vss vss vdd boost vin vss boost bottom bottom vin )
set bodies = ( vdd vss vdd vss vdd vss vss boost boost vss vss boost vss vss bottom )
set nmos = ( 0 1 0 1 0 1 1 0 0 1 1 0 1 1 1 )
set thick = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 )
let window = time ge 200n

* NODES OF EACH SIDE
foreach side p n
  let node_{$side}_vin = v(vin{$side})
  let node_{$side}_top = v(top{$side})
  let node_{$side}_sample = v(sample)
  let node_{$side}_vdd = v(vdd)
  let node_{$side}_vss = 0*v(vdd)
  foreach node boost gate pgate bottom ground hold sample_late
    let node_{$side}_{$node} = v(xswitch{$side}.{$node})
  end
end

* BODY JUNCTIONS
* Forward bias of every junction of those devices, of the p-well to its deep n-well and of the
* boosted n-well to the substrate. In the array, the driver drains on each bottom plate sit in
* vref wells (PMOS) and in the substrate (NMOS), and so does the group's vref switch.
let forward_max = 0
foreach side p n
  let switch_max = 0
  let index = 1
  foreach device $devices
    if $nmos[$&index] = 1
      let drain = node_{$side}_{$bodies[$&index]} - node_{$side}_{$drains[$&index]}
      let source = node_{$side}_{$bodies[$&index]} - node_{$side}_{$sources[$&index]}
    else
      let drain = node_{$side}_{$drains[$&index]} - node_{$side}_{$bodies[$&index]}
      let source = node_{$side}_{$sources[$&index]} - node_{$side}_{$bodies[$&index]}
    end
    let junction = vecmax(window*drain)
    let switch_max = 0.5*(switch_max + junction + abs(switch_max - junction))
    let junction = vecmax(window*source)
    let switch_max = 0.5*(switch_max + junction + abs(switch_max - junction))
    let index = index + 1
  end
  let junction = vecmax(window*(node_{$side}_bottom - node_{$side}_vdd))
  let switch_max = 0.5*(switch_max + junction + abs(switch_max - junction))
  let junction = vecmax(window*(0 - node_{$side}_boost))
  let switch_max = 0.5*(switch_max + junction + abs(switch_max - junction))

  let array_max = vecmax(window*(v(xdac{$side}.vref_group) - v(vref)))
  foreach weight 0 1 2 3 4 5 6 7 8
    let junction = vecmax(window*(v(xdac{$side}.bottom{$weight}) - v(vref)))
    let array_max = 0.5*(array_max + junction + abs(array_max - junction))
    let junction = vecmax(window*(0 - v(xdac{$side}.bottom{$weight})))
    let array_max = 0.5*(array_max + junction + abs(array_max - junction))
  end
  let forward_max = 0.5*(forward_max + switch_max + abs(forward_max - switch_max))
  let forward_max = 0.5*(forward_max + array_max + abs(forward_max - array_max))
  let switch_mv = 1000*switch_max
  let array_mv = 1000*array_max
  echo "forward bias on the $side side, up to $&switch_mv mV in the switch and $&array_mv mV in the array"
end
let junction_fwd_mv = 1000*forward_max
echo "junction_fwd_mv = $&junction_fwd_mv"

* DEVICE STRESS
* Largest gate-source, gate-drain or drain-source voltage of each device over both sides. The
* 1.8 V devices are held to 1.98 V and the 5 V devices to their own gate rating of 5.0 V.
let stress_max_v = 0
let stress_5v_max_v = 0
set stress_at = none
set stress_5v_at = none
let index = 1
foreach device $devices
  let device_max = 0
  set device_at = none
  foreach side p n
    let drain = node_{$side}_{$drains[$&index]}
    let gate = node_{$side}_{$gates[$&index]}
    let source = node_{$side}_{$sources[$&index]}
    let peak = vecmax(window*abs(drain - source))
    if peak > device_max
      let device_max = peak
      set device_at = "drain-source on the $side side"
    end
    let peak = vecmax(window*abs(gate - source))
    if peak > device_max
      let device_max = peak
      set device_at = "gate-source on the $side side"
    end
    let peak = vecmax(window*abs(gate - drain))
    if peak > device_max
      let device_max = peak
      set device_at = "gate-drain on the $side side"
    end
  end
  if $thick[$&index] = 1
    echo "stress of $device (5 V) up to $&device_max V, $device_at"
    if device_max > stress_5v_max_v
      let stress_5v_max_v = device_max
      set stress_5v_at = "$device $device_at"
    end
  else
    echo "stress of $device (1.8 V) up to $&device_max V, $device_at"
    if device_max > stress_max_v
      let stress_max_v = device_max
      set stress_at = "$device $device_at"
    end
  end
  let index = index + 1
end
echo "stress_max_v = $&stress_max_v"
echo "stress set by $stress_at"
echo "stress_5v_max_v = $&stress_5v_max_v"
echo "5 V stress set by $stress_5v_at"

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
