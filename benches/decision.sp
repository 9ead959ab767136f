* becsar decision: clk1 edge to q, alternating +-1 mV, then a 1 uV decision
.include $ROOT/cells/comparator.spice
.include $ROOT/benches/cmp_fixture.inc

.param vcm=0.6
.param tclk={200n/12}
.param tstart=2n

* INPUTS
* The differential input steps just after each capture edge and is -1 mV, +1 mV, -1 mV and
* +1 uV in cycles 0 to 3. Cycle 0 puts the latch at q low, so cycles 1 and 2 give both edges.
.param tstep1={tstart+0.5*tclk+0.3n}
.param tstep2={tstart+1.5*tclk+0.3n}
.param tstep3={tstart+2.5*tclk+0.3n}
vinp inp_drive 0 pwl(0 {vcm-0.5m} {tstep1} {vcm-0.5m} {tstep1+100p} {vcm+0.5m}
+ {tstep2} {vcm+0.5m} {tstep2+100p} {vcm-0.5m} {tstep3} {vcm-0.5m} {tstep3+100p} {vcm+0.5u})
vinn inn_drive 0 pwl(0 {vcm+0.5m} {tstep1} {vcm+0.5m} {tstep1+100p} {vcm-0.5m}
+ {tstep2} {vcm-0.5m} {tstep2+100p} {vcm+0.5m} {tstep3} {vcm+0.5m} {tstep3+100p} {vcm-0.5u})

* VT REFERENCES
* Device parameters inside the cells are out of reach once signoff renumbers them, so lone
* copies of the pair and tail devices are biased at node voltages taken from the transient,
* and their operating point gives vth and vdsat.
vpairmid_s pairmid_s 0 1.5
vpairmid_g pairmid_g 0 {vcm}
vpairmid_d pairmid_d 0 1.2
xpairmid pairmid_d pairmid_g pairmid_s vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
vpairedge_s pairedge_s 0 1.5
vpairedge_g pairedge_g 0 {vcm}
vpairedge_d pairedge_d 0 1.2
xpairedge pairedge_d pairedge_g pairedge_s vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
vtailmid_d tailmid_d 0 1.5
vtailmid_g tailmid_g 0 0.9
xtailmid tailmid_d tailmid_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* START-UP
* A second clk2_delay with its clock gated off sees its supply ramp from 0 V, so its tail bias
* must start from the zero-current state.
vramp vdd_ramp 0 pwl(0 0 1n 0 3n {vdd})
xstartup 0 0 startup_clk1b startup_clk2b startup_tailgate startup_bias vdd_ramp 0 clk2_delay

.control
set num_threads=1
setcs root = $ROOT
source $root/benches/cmp_trim.ngs
save v(vdd) v(clk) v(q) v(qb) v(inp) v(inn) v(inp_drive) v(inn_drive) v(xdut.clk1b) v(xdut.clk2b)
+ v(xdut.outp) v(xdut.outn) v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn)
+ v(xdut.tailgate) v(xdut.bias) v(startup_bias) v(xdut.xclock.startup)
tran 5p 150n

let half = 0.5*v(vdd)[0]
let vddnow = v(vdd)[0]
let qdiff = v(q) - v(qb)

* EDGES
* Both comparator outputs rise above the SR latch's trip point before they split, so q alone
* can show an early glitch. Each decision is taken where q and qb have separated by vdd/2.
* A failed measure keeps the old value, so the edges start at zero and the check below
* rejects them.
let q_rise1 = 0
let q_fall2 = 0
meas tran clk_rise1 when v(clk)=$&half rise=2
meas tran clk_rise2 when v(clk)=$&half rise=3
meas tran clk_capture3 when v(clk)=$&half fall=4
meas tran q_rise1 when qdiff=$&half rise=1 from=$&clk_rise1
let minus_half = -half
meas tran q_fall2 when qdiff=$&minus_half fall=1 from=$&clk_rise2
let t_rise = q_rise1 - clk_rise1
let t_fall = q_fall2 - clk_rise2
if t_rise > 0 & t_fall > 0 & t_rise < 8n & t_fall < 8n
  let t_decide = 1e9*max(t_rise, t_fall)
  let t_rise_ns = 1e9*t_rise
  let t_fall_ns = 1e9*t_fall
  echo "t_rise_ns = $&t_rise_ns"
  echo "t_fall_ns = $&t_fall_ns"
  echo "t_decide_ns = $&t_decide"
else
  echo "decision edges missing or out of order"
end

* UNRESOLVED DECISION
let q_capture3 = 0.5*vddnow
meas tran q_capture3 find v(q) at=$&clk_capture3
let q_rail_margin = min(abs(q_capture3), abs(vddnow - q_capture3))
echo "q_rail_margin_v = $&q_rail_margin"

* INPUT AS HELD
meas tran clk1b_edge when v(xdut.clk1b)=$&half fall=2
meas tran clk2b_edge when v(xdut.clk2b)=$&half fall=2
meas tran inp_edge find v(inp) at=$&clk1b_edge
meas tran inn_edge find v(inn) at=$&clk1b_edge
meas tran drive_p find v(inp_drive) at=$&clk1b_edge
meas tran drive_n find v(inn_drive) at=$&clk1b_edge
let vcm_held = 0.5*(inp_edge + inn_edge)
let vcm_held_error_mv = 1e3*abs(vcm_held - 0.5*(drive_p + drive_n))
let vdiff_held_mv = 1e3*(inp_edge - inn_edge)
echo "vcm_held_v = $&vcm_held"
echo "vcm_held_error_mv = $&vcm_held_error_mv"
echo "vdiff_held_mv = $&vdiff_held_mv"

* INTEGRATION OPERATING POINT
* The pair is read 50 ps before the clk2b crossing, before the regeneration tails pull the
* latch sources up.
let t_int_ns = 1e9*(clk2b_edge - clk1b_edge)
echo "t_int_ns = $&t_int_ns"
let t_mid = 0.5*(clk1b_edge + clk2b_edge)
let t_read = clk2b_edge - 50p
meas tran tail_mid find v(xdut.xcore.tail) at=$&t_mid
meas tran sn_mid find v(xdut.xcore.sn) at=$&t_mid
meas tran tailgate_mid find v(xdut.tailgate) at=$&t_mid
meas tran tail_edge find v(xdut.xcore.tail) at=$&t_read
meas tran sn_edge find v(xdut.xcore.sn) at=$&t_read
meas tran sp_edge find v(xdut.xcore.sp) at=$&t_read
meas tran outp_edge find v(xdut.outp) at=$&t_read
meas tran outn_edge find v(xdut.outn) at=$&t_read

* The -1 mV decision of cycle 2 is read the same way, so that the pregain comes from both
* polarities and a built-in output imbalance cancels out of it.
meas tran clk1b_minus when v(xdut.clk1b)=$&half fall=3
meas tran clk2b_minus when v(xdut.clk2b)=$&half fall=3
let t_read_minus = clk2b_minus - 50p
meas tran inp_minus find v(inp) at=$&clk1b_minus
meas tran inn_minus find v(inn) at=$&clk1b_minus
meas tran outp_minus find v(xdut.outp) at=$&t_read_minus
meas tran outn_minus find v(xdut.outn) at=$&t_read_minus
alter vpairmid_s dc = $&tail_mid
alter vpairmid_d dc = $&sn_mid
alter vpairedge_s dc = $&tail_edge
alter vpairedge_d dc = $&sn_edge
alter vtailmid_d dc = $&tail_mid
alter vtailmid_g dc = $&tailgate_mid
set transient = $curplot
op
let reference = abs(@m.xpairmid.msky130_fd_pr__pfet_01v8_lvt[vth])
set vth_pair_mid = $&reference
let reference = abs(@m.xpairedge.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set vdsat_pair_edge = $&reference
let reference = abs(@m.xtailmid.msky130_fd_pr__pfet_01v8_lvt[vth])
set vth_tail = $&reference
let reference = 1e6*abs(@m.xtailmid.msky130_fd_pr__pfet_01v8_lvt[id])
set tail_current = $&reference
setplot $transient
let pair_vov = tail_mid - inp_edge - $vth_pair_mid
let tail_vov = vddnow - tailgate_mid - $vth_tail
let pair_vsd_margin = tail_edge - max(sn_edge, sp_edge) - $vdsat_pair_edge
let out_cm_edge = 0.5*(outp_edge + outn_edge)
* PREGAIN
* Output difference before the clk2 edge over the held input difference, between the +1 mV and
* -1 mV decisions. The imbalance is the output difference common to both, and its input-referred
* value is that over the pregain.
let vo_plus = outp_edge - outn_edge
let vo_minus = outp_minus - outn_minus
let vi_plus = inp_edge - inn_edge
let vi_minus = inp_minus - inn_minus
let pregain = (vo_plus - vo_minus)/(vi_plus - vi_minus)
let pregain_plus = vo_plus/vi_plus
let pregain_minus = vo_minus/vi_minus
let imbalance_out_mv = 0.5e3*(vo_plus + vo_minus)
let imbalance_in_mv = imbalance_out_mv/pregain
echo "pair_vov_v = $&pair_vov"
echo "tail_vov_v = $&tail_vov"
echo "tail_current_ua = $tail_current"
echo "pair_vsd_margin_v = $&pair_vsd_margin"
echo "out_cm_edge_v = $&out_cm_edge"
echo "pregain = $&pregain"
echo "pregain_plus = $&pregain_plus"
echo "pregain_minus = $&pregain_minus"
echo "imbalance_out_mv = $&imbalance_out_mv"
echo "imbalance_in_mv = $&imbalance_in_mv"

* TAIL BIAS
* The bias is read 100 ps before the first measured clk edge, its largest excursions in the
* 2 ns after the clk1 edge and after the reset edge, and again before the next clk edge.
let bias_quiet1 = -1
let bias_quiet2 = -1
let bias_int = -1
let t_quiet1 = clk_rise1 - 100p
let t_quiet2 = clk_rise2 - 100p
meas tran clk_fall1 when v(clk)=$&half fall=2
let t_reset_end = clk_fall1 + 2n
let t_integration_end = clk_rise1 + 2n
meas tran bias_quiet1 find v(xdut.bias) at=$&t_quiet1
meas tran bias_quiet2 find v(xdut.bias) at=$&t_quiet2
meas tran bias_high1 max v(xdut.bias) from=$&clk_rise1 to=$&t_integration_end
meas tran bias_low1 min v(xdut.bias) from=$&clk_rise1 to=$&t_integration_end
meas tran bias_high2 max v(xdut.bias) from=$&clk_fall1 to=$&t_reset_end
meas tran bias_low2 min v(xdut.bias) from=$&clk_fall1 to=$&t_reset_end
meas tran bias_int find v(xdut.bias) at=$&t_mid
let bias_clk1_kick_mv = 1e3*max(bias_high1 - bias_quiet1, bias_quiet1 - bias_low1)
let bias_reset_kick_mv = 1e3*max(bias_high2 - bias_quiet1, bias_quiet1 - bias_low2)
let bias_int_mv = 1e3*(bias_int - bias_quiet1)
let bias_settle_mv = 1e3*abs(bias_quiet2 - bias_quiet1)
let tail_gate_lag_mv = 1e3*(tailgate_mid - bias_int)
if bias_quiet1 > 0 & bias_quiet2 > 0 & bias_int > 0 & bias_quiet1 < vddnow
  echo "bias_v = $&bias_quiet1"
  echo "bias_clk1_kick_mv = $&bias_clk1_kick_mv"
  echo "bias_integration_mv = $&bias_int_mv"
  echo "bias_reset_kick_mv = $&bias_reset_kick_mv"
  echo "bias_settle_mv = $&bias_settle_mv"
  echo "tail_gate_lag_mv = $&tail_gate_lag_mv"
else
  echo "tail bias readings missing"
end

* START-UP
* Once running, the DUT's own start-up node must sit low, so that its devices carry no part of
* the reference current.
let startup_node = v(xdut.xclock.startup)
let startup_node_v = abs(startup_node[length(startup_node) - 1])
echo "startup_node_v = $&startup_node_v"
* The copy's bias must reach the bias of the operating point from a cold start. The time is
* that of the last entry into a 10 mV band around its final value, from the start of the ramp.
let startup = v(startup_bias)
let startup_final = startup[length(startup) - 1]
let bias_dc = v(xdut.bias)[0]
let startup_error_mv = 1e3*abs(startup_final - bias_dc)
let startup_band = abs(startup - startup_final)
let band_edge = 10m
let startup_settle = 0
meas tran startup_settle when startup_band=$&band_edge fall=last
let startup_ns = 1e9*(startup_settle - 1n)
if startup_ns > 0 & bias_dc > 0 & bias_dc < vddnow
  echo "startup_error_mv = $&startup_error_mv"
  echo "startup_ns = $&startup_ns"
else
  echo "start-up copy never settled"
end
.endc
.end
