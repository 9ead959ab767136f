* becsar model_array: sampling switches and arrays for the model, at the corner and sample
.include $ROOT/cells/comparator.spice
.include $ROOT/benches/model_array_stimulus.inc

* Ten held levels for the pedestal, two ramped tracks for the switch resistance, the nine DAC
* steps of each side alone from a held 1.2 V, then of both sides, and the droop at the floor
* with vin at 0 V and at 1.2 V. Every cycle lasts a conversion.
.param edge=100p

* SUPPLIES
vvdd vdd 0 {vdd}
vvref vref_source 0 1.2
rref vref_source vref 10
xdecouple1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1
xdecouple2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1

* SAMPLERS
* The ammeters sit between each switch and its top plate, so they carry the channel current
* alone and not the boost circuit's.
xswitchp vinp switchp sample vdd 0 sample_switch
xswitchn vinn switchn sample vdd 0 sample_switch
vammp switchp topp 0
vammn switchn topn 0
xdacp topp vinp sample dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vref vdd 0 cdac
xdacn topn vinn sample dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vdd 0 cdac
.ic v(xswitchp.boost)={vdd} v(xswitchp.gate)={vdd} v(xswitchp.pgate)=0
.ic v(xswitchn.boost)={1.2+vdd} v(xswitchn.gate)={1.2+vdd} v(xswitchn.pgate)=1.2

* COMPARATOR
* Idle, as before the first decision, for its input capacitance.
vclk clk 0 0
ven en 0 0
xcomparator topp topn clk en q qb vdd 0 comparator

* reltol=1e-4 with 1 ns steps holds the steps and pedestals within 0.05 mV of a run at
* reltol=1e-5 and 0.2 ns, in half its time.
.options reltol=1e-4

.control
set num_threads=1
save v(vinp) v(vinn) v(topp) v(topn) i(vammp) i(vammn)
tran 0.1n 3190n 0 1n

* PEDESTAL
* Held top plate less the input, 13 ns into each hold, where the group has settled and before
* the first decision would read it. The n side's level is 1.2 V less the p side's.
set levels = ( 0 0.075 0.225 0.375 0.525 0.675 0.825 0.975 1.125 1.2 )
let index = 0
foreach level $levels
  let at = index*200n + 38n
  meas tran held_p find v(topp) at=$&at
  meas tran held_n find v(topn) at=$&at
  let pedestal_p = held_p - $level
  let pedestal_n = held_n - (1.2 - $level)
  echo "pedestal $level $&pedestal_p $&pedestal_n"
  let index = index + 1
end

* SWITCH RESISTANCE
* (vin - top)/i at each level on both ramps. Their mean cancels the part of the lag that
* belongs to the switch's own capacitance.
let down_from = 10*200n + 4n
let down_to = 10*200n + 24n
let up_from = 11*200n + 4n
let up_to = 11*200n + 24n
foreach level 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  foreach side p n
    meas tran down_at when v(vin{$side})=$level fall=1 from=$&down_from to=$&down_to
    meas tran up_at when v(vin{$side})=$level rise=1 from=$&up_from to=$&up_to
    meas tran down_top find v(top{$side}) at=$&down_at
    meas tran down_current find i(vamm{$side}) at=$&down_at
    meas tran up_top find v(top{$side}) at=$&up_at
    meas tran up_current find i(vamm{$side}) at=$&up_at
    let ron_down = ($level - down_top)/down_current
    let ron_up = ($level - up_top)/up_current
    echo "ron_$side $level $&ron_down $&ron_up"
  end
end

* TOTAL CAPACITANCE
* Charge through each switch over the up ramp, over the top plate's rise.
foreach side p n
  let charge_current = i(vamm{$side})
  meas tran charge integ charge_current from=$&up_from to=$&up_to
  meas tran top_from find v(top{$side}) at=$&up_from
  meas tran top_to find v(top{$side}) at=$&up_to
  let ctot = charge/(top_to - top_from)
  echo "ctot_$side $&ctot"
end

* DAC STEPS
* Each side steps alone, as in a conversion. The other side follows each step by about 0.14 %
* through the comparator's input pair, which takes that much off the differential step, so
* the step printed is the fall of the stepping side less the fall of the other. Both are read
* just before each step and 8.3 ns after it, where the comparator reads them.
let weight = 0
while weight < 9
  let before_p_step = 12*200n + 40n + weight*200n/12 - 0.2n
  let before_n_step = 13*200n + 40n + weight*200n/12 - 0.2n
  let after_p_step = before_p_step + 0.2n + 100n/12
  let after_n_step = before_n_step + 0.2n + 100n/12
  meas tran own_p_before find v(topp) at=$&before_p_step
  meas tran own_p_after find v(topp) at=$&after_p_step
  meas tran cross_n_before find v(topn) at=$&before_p_step
  meas tran cross_n_after find v(topn) at=$&after_p_step
  meas tran own_n_before find v(topn) at=$&before_n_step
  meas tran own_n_after find v(topn) at=$&after_n_step
  meas tran cross_p_before find v(topp) at=$&before_n_step
  meas tran cross_p_after find v(topp) at=$&after_n_step
  let step_p = (own_p_before - own_p_after) - (cross_n_before - cross_n_after)
  let step_n = (own_n_before - own_n_after) - (cross_p_before - cross_p_after)
  echo "step $&weight $&step_p $&step_n"
  let weight = weight + 1
end

* DROOP
* Slope of each top plate at the floor over the last 80 ns of each input level.
let droop_from = 14*200n + 40n + 9*200n/12
foreach side p n
  let low_from = droop_from + 20n
  let low_to = droop_from + 100n
  let high_from = droop_from + 120n
  let high_to = droop_from + 200n
  meas tran low_start find v(top{$side}) at=$&low_from
  meas tran low_end find v(top{$side}) at=$&low_to
  meas tran high_start find v(top{$side}) at=$&high_from
  meas tran high_end find v(top{$side}) at=$&high_to
  let rate_low = (low_end - low_start)/80n
  let rate_high = (high_end - high_start)/80n
  echo "droop_$side $&rate_low $&rate_high $&low_start"
end
.endc
.end
