* becsar cmp_core: clk1b edge to the core outputs split by vdd/2, +-1 mV, clocks and bias from bench sources
.include $ROOT/cells/sr_latch.spice

.param vcm=0.6
.param tclk={200n/12}
.param tstart=2n

* CLOCK AND BIAS LEVELS
* Bias and integration time as the full comparator gives them (decision bench, schematic) at
* each sign-off corner, 1.15 V and 0.75 ns at tt, 0.785 V and 0.92 ns at ss_cold, 1.528 V and
* 0.675 ns at ff_hot. The sign-off corners differ in supply, so the supply picks the row.
.param bias_level={vdd < 1.71 ? 0.7854 : (vdd > 1.89 ? 1.5279 : 1.1496)}
.param tint={vdd < 1.71 ? 0.922e-9 : (vdd > 1.89 ? 0.675e-9 : 0.752e-9)}

vvdd vdd 0 {vdd}
vbias bias 0 {bias_level}
vclk1b clk1b 0 pulse({vdd} 0 {tstart} 100p 100p {tclk/2-100p} {tclk})
vclk2b clk2b 0 pulse({vdd} 0 {tstart+tint} 100p 100p {tclk/2-tint+100p} {tclk})
vtailgate tailgate 0 pulse({vdd} {bias_level} {tstart} 100p 100p {tclk/2-100p} {tclk})

* INPUT NETWORK
* As in the converter, each input reaches the array's capacitance through 50 ohm and a switch
* that opens 0.5 ns before each clk1b edge, so kickback lands on a floating node. The switch's
* charge lowers the held node, and a common trim, set from two short runs to the first edge,
* puts the held common mode back on the row's.
.param trim=0
.param tstep1={tstart+0.5*tclk+0.3n}
.param tstep2={tstart+1.5*tclk+0.3n}
vinp inp_drive 0 pwl(0 {vcm-0.5m} {tstep1} {vcm-0.5m} {tstep1+100p} {vcm+0.5m}
+ {tstep2} {vcm+0.5m} {tstep2+100p} {vcm-0.5m})
vinn inn_drive 0 pwl(0 {vcm+0.5m} {tstep1} {vcm+0.5m} {tstep1+100p} {vcm-0.5m}
+ {tstep2} {vcm-0.5m} {tstep2+100p} {vcm+0.5m})
vtrimp inp_trim inp_drive {trim}
vtrimn inn_trim inn_drive {trim}
rinp inp_trim inp_switch 50
rinn inn_trim inn_switch 50
xswitchp inp_switch track inp 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=25.16 ps=30.19
xswitchn inn_switch track inn 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=25.16 ps=30.19
xarrayp inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 $ one MIM as large as a side of the array
xarrayn inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 $ one MIM as large as a side of the array
vtrack track_source 0 pulse({vdd} 0 {tstart-0.5n} 100p 100p {tclk/2+1n-100p} {tclk})
rtrack track_source track 200

* CORE AND SR LATCH
* The SR latch is its schematic, as a load.
xdut inp inn clk1b clk2b tailgate bias outp outn vdd 0 cmp_core
xlatch outp outn q qb vdd 0 sr_latch
cflop q 0 2f $ input of the flip-flop that registers q
cwire_q q 0 3f $ 30 um of met2 from the SR latch to the logic

.control
set num_threads=1

* HELD COMMON MODE
save v(inp) v(inn) v(inp_drive) v(inn_drive)
set trim = 0
repeat 2
  alterparam trim = $trim
  reset
  tran 5p 2.1n
  meas tran trim_held_p find v(inp) at=2.05n
  meas tran trim_held_n find v(inn) at=2.05n
  meas tran trim_drive_p find v(inp_drive) at=2.05n
  meas tran trim_drive_n find v(inn_drive) at=2.05n
  let trim_next = $trim + 0.5*(trim_drive_p + trim_drive_n - trim_held_p - trim_held_n)
  set trim = $&trim_next
  destroy all
end
alterparam trim = $trim
reset

* DECISIONS
* Cycle 0 takes -1 mV and leaves the SR latch at q low, cycle 1 takes +1 mV and cycle 2 -1 mV.
* inp higher makes outp win.
save v(vdd) v(bias) v(clk1b) v(clk2b) v(inp) v(inn) v(inp_drive) v(inn_drive) v(outp) v(outn) v(q)
tran 5p 39n

let vddnow = v(vdd)[0]
let half = 0.5*vddnow
let minus_half = -half
let split = v(outp) - v(outn)
let clk1b_edge1 = 0
let clk1b_edge2 = 0
let clk2b_edge1 = 0
let split_p = 0
let split_n = 0
meas tran clk1b_edge1 when v(clk1b)=$&half fall=2
meas tran clk1b_edge2 when v(clk1b)=$&half fall=3
meas tran clk2b_edge1 when v(clk2b)=$&half fall=2
meas tran split_p when split=$&half rise=1 from=$&clk1b_edge1
meas tran split_n when split=$&minus_half fall=1 from=$&clk1b_edge2
let t_outp = split_p - clk1b_edge1
let t_outn = split_n - clk1b_edge2
if clk1b_edge1 > 18n & clk1b_edge2 > clk1b_edge1 & t_outp > 0 & t_outn > 0 & t_outp < 5n & t_outn < 5n
  let t_outp_ns = 1e9*t_outp
  let t_outn_ns = 1e9*t_outn
  let core_decide_ns = 1e9*max(t_outp, t_outn)
  echo "t_outp_ns = $&t_outp_ns"
  echo "t_outn_ns = $&t_outn_ns"
  echo "core_decide_ns = $&core_decide_ns"
else
  echo "core outputs never split by vdd/2 after a clk1b edge"
end

* Each decision must also reach q: high after cycle 1, low after cycle 2.
let q_high = vddnow
let q_low = 0
let t_q_high = clk1b_edge1 + 3n
let t_q_low = clk1b_edge2 + 3n
meas tran q_high find v(q) at=$&t_q_high
meas tran q_low find v(q) at=$&t_q_low
if q_high > half & q_low < half
  let q_margin = min(abs(vddnow - q_high), abs(q_low))
  echo "q_rail_margin_v = $&q_margin"
else
  echo "q did not follow the core"
end

* WHAT THE CORE SAW
let inp_held = 0
let inn_held = 0
let t_int = clk2b_edge1 - clk1b_edge1
meas tran inp_held find v(inp) at=$&clk1b_edge1
meas tran inn_held find v(inn) at=$&clk1b_edge1
meas tran drive_p find v(inp_drive) at=$&clk1b_edge1
meas tran drive_n find v(inn_drive) at=$&clk1b_edge1
if inp_held > -0.1 & inn_held > -0.1 & t_int > 0
  let vcm_held = 0.5*(inp_held + inn_held)
  let vcm_held_error_mv = 1e3*abs(vcm_held - 0.5*(drive_p + drive_n))
  let vdiff_held_mv = 1e3*(inp_held - inn_held)
  let t_int_ns = 1e9*t_int
  let bias_v = v(bias)[0]
  echo "vcm_held_v = $&vcm_held"
  echo "vcm_held_error_mv = $&vcm_held_error_mv"
  echo "vdiff_held_mv = $&vdiff_held_mv"
  echo "t_int_ns = $&t_int_ns"
  echo "bias_v = $&bias_v"
else
  echo "held inputs or clock edges missing"
end
.endc
.end
