* becsar breakdown: offset weight of each comparator device at vcm 0.6 V, 0.1 V and the floor
.include $ROOT/cells/comparator.spice
.include $ROOT/benches/cmp_fixture.inc

.param vcm=0.6
.param vd=0
.param vprior=-0.05
.param plant=0
.param tclk={200n/12}
.param tstart=1n
.param tstep={tstart+0.5*tclk+0.3n}

* INPUTS
vinp inp_source 0 pwl(0 {vcm+vprior/2} {tstep} {vcm+vprior/2} {tstep+100p} {vcm+vd/2})
vplant inp_drive inp_source {plant}
vinn inn_drive 0 pwl(0 {vcm-vprior/2} {tstep} {vcm-vprior/2} {tstep+100p} {vcm-vd/2})
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
setcs root = $ROOT

* DEVICES
* One device of each matched pair of cmp_core, and the tail. Mismatch is off, and each search
* steps that device's delvto by 5 mV. sigma is the kit's threshold sigma of one device, A/sqrt(W L).
set devices = ( none xinp xlatchpp xlatchnp xresetp xboostp xtail )
set models = ( none pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8_lvt )
set sigmas_mv = ( 0 4.446 3.254 3.064 8.665 3.780 4.446 )
set range = 0.0125
set steps = 10
set range_hit = 0
set vcms = ( 0.6 0.1 0 )
set vcm_names = ( hi lo floor )
set step = 0.005

* SEARCHES AND WEIGHTS
* weight is the input offset per volt of threshold step. A matched pair's shift sigma counts
* both devices, with equal and opposite weights.
set shift_variance = 0
foreach index 1 2 3 4 5 6 7
  foreach level 1 2 3
    alterparam vcm = $vcms[$level]
    unset step_path
    if $index > 1
      set step_path = @m.xdut.xcore.{$devices[$index]}.msky130_fd_pr__{$models[$index]}[delvto]
      reset
      op
      let stepped = $step_path + $step
      set step_value = $&stepped
      destroy all
    end
    source $root/benches/cmp_search.ngs
    set found_{$vcm_names[$level]} = $found
    if $index = 1
      set base_{$vcm_names[$level]} = $found
    end
  end
  if $index > 1
    let weight_hi = ($found_hi - $base_hi)/$step
    let weight_lo = ($found_lo - $base_lo)/$step
    let weight_floor = ($found_floor - $base_floor)/$step
    let pair_factor = 1.414
    if $index = 7
      let pair_factor = 1
    end
    let shift_sigma = pair_factor*abs(weight_hi - weight_lo)*$sigmas_mv[$index]
    let floor_sigma = pair_factor*abs(weight_hi - weight_floor)*$sigmas_mv[$index]
    let variance_next = $shift_variance + shift_sigma^2
    set shift_variance = $&variance_next
    echo "$devices[$index]: weight_hi = $&weight_hi, weight_lo = $&weight_lo, weight_floor = $&weight_floor, shift_sigma_mv = $&shift_sigma, floor_sigma_mv = $&floor_sigma"
  end
end
let shift_sigma_total = sqrt($shift_variance)
echo "shift_sigma_total_mv = $&shift_sigma_total"
if $range_hit = 1
  echo "a search ran into its range or ended unresolved"
end
.endc
.end
