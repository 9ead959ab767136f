.param vcm=0.6
.param vd=0
.param vprior=-0.05
.param plant=0
.param plant_check=0
.param model_table=0
.param tclk={200n/12}
.param tstart=1n
.param tstep={tstart+0.5*tclk+0.3n}

* INPUTS
* Each step is a decision at vprior, a reset phase, then the decision at vd, as in the
* converter. The input steps after the first capture edge, before the switch closes again.
* vplant is the known-answer source in series with inp, 0 V except in the check search.
vinp inp_source 0 pwl(0 {vcm+vprior/2} {tstep} {vcm+vprior/2} {tstep+100p} {vcm+vd/2})
vplant inp_drive inp_source {plant}
vinn inn_drive 0 pwl(0 {vcm-vprior/2} {tstep} {vcm-vprior/2} {tstep+100p} {vcm-vd/2})

* KNOWN ANSWER
* plant_check set to 1 turns the run into the known-answer check, two searches at 0.6 V, the
* second with 2 mV planted in series with inp. The deck reads it back through a node.
vcheck check_level 0 {plant_check}
rcheck check_level 0 1meg

* MODEL TABLE
* model_table set to 1 adds a fourth search at 0.3 V for the converter model's offset table,
* and takes 9 steps a search (0.16 mV) instead of 11.
vtable table_level 0 {model_table}
rtable table_level 0 1meg

* LATCH STATE
* The SR latch starts at q low. Left to itself the operating point puts it at mid-rail.
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
setcs root = $ROOT

* SEARCH SETUP
* The 0.6 V searches decide after two idle cycles with en low, as bit 9 does after sampling,
* and the others after a decision at vprior.
op
let check = v(check_level)
set check = $&check
let table = v(table_level)
set table = $&table
destroy all
set range = 0.04
set steps = 11
set range_hit = 0
* The floor search runs at 0 V, below the last decision's common mode at every corner, which
* the sampler puts at 2 to 15 mV (0.6 V (Cp + Cg)/(Ctot + Cp) less the switch's pedestal)
if $check = 1
  set search_vcm = ( 0.6 0.6 )
  set search_plant = ( 0 2m )
  set search_idle = ( 2 2 )
else
  set search_vcm = ( 0.6 0.1 0 )
  set search_plant = ( 0 0 0 )
  set search_idle = ( 2 0 0 )
  if $table = 1
    set search_vcm = ( 0.6 0.1 0 0.3 )
    set search_plant = ( 0 0 0 0 )
    set search_idle = ( 2 0 0 0 )
    set steps = 9
  end
end
set search = 1
foreach level $search_vcm
  alterparam vcm = $level
  alterparam plant = $search_plant[$search]
  set idle = $search_idle[$search]
  source $root/benches/cmp_search.ngs
  set found$search = $found
  set held$search = $held
  let search_next = $search + 1
  set search = $&search_next
end

* REPORT
* The held common mode is that of the last step of each search, against its own vcm.
let vcm_held_hi_v = $held1
echo "vcm_held_hi_v = $&vcm_held_hi_v"
if $check = 1
  let plant_read_mv = 1e3*($found1 - $found2)
  echo "plant_read_mv = $&plant_read_mv"
else
  let vcm_held_lo_v = $held2
  let vcm_held_floor_v = $held3
  let vcm_held_error_mv = 1e3*max(max(abs($held1 - 0.6), abs($held2 - 0.1)), abs($held3))
  let offset_hi_mv = 1e3*$found1
  let offset_lo_mv = 1e3*$found2
  let shift_mv = abs(offset_hi_mv - offset_lo_mv)
  let offset_floor_mv = 1e3*$found3
  let shift_floor_mv = abs(offset_hi_mv - offset_floor_mv)
  if $range_hit = 1
    let shift_mv = 999
    let shift_floor_mv = 999
  end
  echo "vcm_held_lo_v = $&vcm_held_lo_v"
  echo "vcm_held_floor_v = $&vcm_held_floor_v"
  echo "offset_hi_mv = $&offset_hi_mv"
  echo "offset_lo_mv = $&offset_lo_mv"
  echo "shift_mv = $&shift_mv"
  echo "offset_floor_mv = $&offset_floor_mv"
  echo "shift_floor_mv = $&shift_floor_mv"
  if $table = 1
    let offset_mid_mv = 1e3*$found4
    let vcm_held_mid_v = $held4
    let vcm_held_error_mv = max(vcm_held_error_mv, 1e3*abs($held4 - 0.3))
    echo "offset_mid_mv = $&offset_mid_mv"
    echo "vcm_held_mid_v = $&vcm_held_mid_v"
  end
  echo "vcm_held_error_mv = $&vcm_held_error_mv"
end
.endc
