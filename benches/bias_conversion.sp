* becsar bias_conversion: tail bias at the clk1 edge of each decision of one conversion
.include $ROOT/cells/comparator.spice
.include $ROOT/benches/cmp_fixture.inc

.param vcm=0.6
.param vin=0.35
.param cp=0.065
.param tclk={200n/12}
.param tstart=2n

* INPUTS
* Two idle cycles with en low, then ten decisions. Decision m sees the residue and common mode
* that monotonic switching leaves for a 0.35 V differential input after steps j = 0 to m - 1 of
* 0.6 V 2^-j / (1 + Cp/Ctot), each taken on the side that decided higher. Each level arrives
* 0.3 ns after the capture edge of the decision before it. The levels and their trims are set
* in the control block.
.param p0={vcm} p1={vcm} p2={vcm} p3={vcm} p4={vcm} p5={vcm} p6={vcm} p7={vcm} p8={vcm} p9={vcm}
.param n0={vcm} n1={vcm} n2={vcm} n3={vcm} n4={vcm} n5={vcm} n6={vcm} n7={vcm} n8={vcm} n9={vcm}
.param t1={tstart+(idle+0.5)*tclk+0.3n}
vinp inp_drive 0 pwl(0 {p0} {t1} {p0} {t1+100p} {p1} {t1+tclk} {p1} {t1+tclk+100p} {p2}
+ {t1+2*tclk} {p2} {t1+2*tclk+100p} {p3} {t1+3*tclk} {p3} {t1+3*tclk+100p} {p4}
+ {t1+4*tclk} {p4} {t1+4*tclk+100p} {p5} {t1+5*tclk} {p5} {t1+5*tclk+100p} {p6}
+ {t1+6*tclk} {p6} {t1+6*tclk+100p} {p7} {t1+7*tclk} {p7} {t1+7*tclk+100p} {p8}
+ {t1+8*tclk} {p8} {t1+8*tclk+100p} {p9})
vinn inn_drive 0 pwl(0 {n0} {t1} {n0} {t1+100p} {n1} {t1+tclk} {n1} {t1+tclk+100p} {n2}
+ {t1+2*tclk} {n2} {t1+2*tclk+100p} {n3} {t1+3*tclk} {n3} {t1+3*tclk+100p} {n4}
+ {t1+4*tclk} {n4} {t1+4*tclk+100p} {n5} {t1+5*tclk} {n5} {t1+5*tclk+100p} {n6}
+ {t1+6*tclk} {n6} {t1+6*tclk+100p} {n7} {t1+7*tclk} {n7} {t1+7*tclk+100p} {n8}
+ {t1+8*tclk} {n8} {t1+8*tclk+100p} {n9})

.ic v(q)=0 v(qb)={vdd}

* SETTINGS
* The control block reads the parameters it needs from these sources.
vsetting_vcm setting_vcm 0 {vcm}
vsetting_vin setting_vin 0 {vin}
vsetting_cp setting_cp 0 {cp}
vsetting_tclk setting_tclk 0 {tclk}

.control
set num_threads=1

* CONVERSION LEVELS
op
let setting = v(setting_vcm)
set vcm_start = $&setting
let setting = v(setting_vin)
set vin_start = $&setting
let setting = v(setting_cp)
set cp = $&setting
let setting = v(setting_tclk)
set tclk = $&setting
destroy all
setplot const
let target_p = vector(10)
let target_n = vector(10)
let residue = $vin_start
let common = $vcm_start
let m = 0
while m < 10
  let target_p[m] = common + residue/2
  let target_n[m] = common - residue/2
  let step = 0.6*exp(-m*ln(2))/(1 + $cp)
  if residue > 0
    let residue = residue - step
  else
    let residue = residue + step
  end
  let common = common - step/2
  let m = m + 1
end

* The converter idles two cycles with en low before bit 9.
set idle = 2
alterparam idle = $idle

* HELD LEVELS
* The track switch's charge lowers each held node by an amount that depends on its level, so
* each side of each level is trimmed over two runs, and the third holds the conversion's levels
* at its clk1 edges.
let drive_p = target_p
let drive_n = target_n
let held_p = vector(10)
let held_n = vector(10)
let edge = vector(10)
let pass = 0
while pass < 3
  let m = 0
  while m < 10
    let level = drive_p[m]
    set level = $&level
    set m_index = $&m
    alterparam p$m_index = $level
    let level = drive_n[m]
    set level = $&level
    alterparam n$m_index = $level
    let m = m + 1
  end
  reset
  save v(vdd) v(clk) v(inp) v(inn) v(q) v(qb) v(xdut.clk1b) v(xdut.bias)
  tran 5p 210n
  let half = 0.5*v(vdd)[0]
  let m = 0
  while m < 10
    let fall = m + 1
    let t_edge = 0
    meas tran t_edge when v(xdut.clk1b)=$&half fall=$&fall
    let edge[m] = t_edge
    let value = 0
    meas tran value find v(inp) at=$&t_edge
    let held_p[m] = value
    meas tran value find v(inn) at=$&t_edge
    let held_n[m] = value
    let m = m + 1
  end
  if pass < 2
    let m = 0
    while m < 10
      let drive_p[m] = drive_p[m] + target_p[m] - held_p[m]
      let drive_n[m] = drive_n[m] + target_n[m] - held_n[m]
      let m = m + 1
    end
    destroy all
  end
  let pass = pass + 1
end

* CLK1 EDGES AND HELD LEVELS
let ok = 1
if edge[0] < 2n
  let ok = 0
end
let m = 1
while m < 10
  if edge[m] < edge[m - 1] + 0.5*$tclk
    let ok = 0
  end
  let m = m + 1
end
if ok = 0
  echo "clk1 edges missing or out of order"
  quit 1
end
let held_vcm = 0.5*(held_p + held_n)
let held_diff = held_p - held_n
let target_vcm = 0.5*(target_p + target_n)
let vcm_error_mv = 1e3*abs(held_vcm - target_vcm)
let vcm_held_error_mv = maximum(vcm_error_mv)

* TAIL BIAS AND DECISIONS
* The bias is read 100 ps before each clk edge that starts a decision, and q at its capture edge.
let bias_edge = vector(10)
let wrong = 0
let m = 0
while m < 10
  let rise = m + 1 + $idle
  let t_clk = 0
  meas tran t_clk when v(clk)=$&half rise=$&rise
  let t_read = t_clk - 100p
  let bias_read = 0
  meas tran bias_read find v(xdut.bias) at=$&t_read
  let bias_edge[m] = bias_read
  let t_capture = t_clk + 0.5*$tclk
  let q_capture = half
  meas tran q_capture find v(q) at=$&t_capture
  if q_capture > half
    let decided = 1
  else
    let decided = -1
  end
  if decided*held_diff[m] < 0
    let wrong = wrong + 1
  end
  let m = m + 1
end
if minimum(bias_edge) <= 0
  echo "tail bias readings missing"
  quit 1
end
let bias_from_idle_mv = 1e3*(bias_edge - bias_edge[0])
let bias_spread_mv = 1e3*(maximum(bias_edge) - minimum(bias_edge))

let m = 0
while m < 10
  let vcm_m = held_vcm[m]
  let diff_m = 1e3*held_diff[m]
  let shift_m = bias_from_idle_mv[m]
  echo "decision $&m: held vcm $&vcm_m V, held difference $&diff_m mV, bias $&shift_m mV from the first"
  let m = m + 1
end
let bias_first = bias_edge[0]
echo "bias_first_v = $&bias_first"
echo "wrong_decisions = $&wrong"
echo "vcm_held_error_mv = $&vcm_held_error_mv"
echo "bias_spread_mv = $&bias_spread_mv"
.endc
.end
