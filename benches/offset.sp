* becsar offset: binary search of the decision threshold at vcm 0.6 V, 0.1 V and the floor
.include $ROOT/cells/comparator.spice
.include $ROOT/benches/cmp_fixture.inc

.param vcm=0.6
.param vd=0
.param plant=0
.param tclk={200n/12}
.param tstart=1n

* INPUTS
* vplant is the known-answer source in series with inp, 0 V except in the check search.
vinp inp_source 0 {vcm+vd/2}
vplant inp_drive inp_source {plant}
vinn inn_drive 0 {vcm-vd/2}

* LATCH STATE
* The SR latch starts at q low. Left to itself the operating point puts it at mid-rail, and
* its loading then shifts the threshold by a few tenths of a millivolt.
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
save v(vdd) v(q)

* SEARCH SETUP
* Every step is one comparison from the operating point in reset, so each starts from the
* same state whatever the previous step decided. q is read at the end, just before the
* capture edge. The fourth search repeats the first with 2 mV planted in series with inp.
set range = 0.05
set tread = 9n
set range_hit = 0
* 15 mV is the last decision's common mode, 0.6 V (Cp + Cg)/(Ctot + Cp) less the hold
* pedestal of the sampling switch, which gives 12 to 17 mV over the corners
set search_vcm = ( 0.6 0.1 0.015 0.6 )
set search_plant = ( 0 0 0 2m )

* BINARY SEARCH
foreach search 1 2 3 4
  alterparam vcm = $search_vcm[$search]
  alterparam plant = $search_plant[$search]
  let lower = -$range
  let upper = $range
  set lower = $&lower
  set upper = $&upper
  repeat 12
    let middle = ($lower + $upper)/2
    set middle = $&middle
    alterparam vd = $middle
    reset
    tran 20p $tread
    let qwave = v(q)
    let q_end = qwave[length(qwave) - 1]
    let half = 0.5*v(vdd)[0]
    if q_end > half
      set upper = $middle
    else
      set lower = $middle
    end
    destroy all
  end
  let found = ($lower + $upper)/2
  if abs(found) > 0.999*$range
    echo "search ran into its range of $range V"
    set range_hit = 1
  end
  set found$search = $&found
end

* REPORT
let offset_hi_mv = 1e3*$found1
let offset_lo_mv = 1e3*$found2
let shift_mv = abs(offset_hi_mv - offset_lo_mv)
let offset_floor_mv = 1e3*$found3
let shift_floor_mv = abs(offset_hi_mv - offset_floor_mv)
let plant_read_mv = 1e3*($found1 - $found4)
if $range_hit = 1
  let shift_mv = 999
  let shift_floor_mv = 999
end
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "shift_mv = $&shift_mv"
echo "offset_floor_mv = $&offset_floor_mv"
echo "shift_floor_mv = $&shift_floor_mv"
echo "plant_read_mv = $&plant_read_mv"
.endc
.end
