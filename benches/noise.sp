* becsar noise: input-referred noise of cmp_core in its integration phase
.include $ROOT/cells/comparator.spice
.include $ROOT/benches/cmp_fixture.inc

.param vcm=0.6
.param tclk={200n/12}
.param tstart=1n

* INPUTS
vinp inp_drive 0 {vcm}
vinn inn_drive 0 {vcm}

* INTEGRATION OPERATING POINT
* A second core is frozen in the integration phase: tail on and regeneration tails off. Its
* outputs are held by noiseless resistors sized so that they sit at the transient's own
* output level at each frozen point. Its inputs see only 50 ohm, so the kT/C of the array is
* left to the sampler's budget.
vnoise_p noise_inp_source 0 dc {vcm} ac 1
vnoise_n noise_inn_source 0 dc {vcm}
rnoise_p noise_inp_source noise_inp 50
rnoise_n noise_inn_source noise_inn 50
vnoise_clk1b noise_clk1b 0 0
vnoise_clk2b noise_clk2b 0 {vdd}
vnoise_tailgate noise_tailgate 0 {vdd}
vnoise_bias noise_bias 0 {vdd}
xnoise noise_inp noise_inn noise_clk1b noise_clk2b noise_tailgate noise_bias noise_outp noise_outn vdd 0 cmp_core
xnoise_latch noise_outp noise_outn noise_q noise_qb vdd 0 sr_latch
rhold_p noise_outp 0 2k noisy=0
rhold_n noise_outn 0 2k noisy=0

.control
set num_threads=1
setcs root = $ROOT
source $root/benches/cmp_trim.ngs
save v(vdd) v(xdut.clk1b) v(xdut.clk2b) v(xdut.outp) v(xdut.outn) v(xdut.tailgate) v(xdut.bias)

* INTEGRATION TIME AND OUTPUT LEVELS
tran 5p 4n
let half = 0.5*v(vdd)[0]
meas tran clk1b_edge when v(xdut.clk1b)=$&half fall=1
meas tran clk2b_edge when v(xdut.clk2b)=$&half fall=1
let t_int = clk2b_edge - clk1b_edge
let t_int_ns = 1e9*t_int
let f_max = 1/(2*t_int)
echo "t_int_ns = $&t_int_ns"
set f_max = $&f_max
let out_cm = 0.5*(v(xdut.outp) + v(xdut.outn))
meas tran level_edge find out_cm at=$&clk2b_edge
let level_third = level_edge/3
let level_two_thirds = 2*level_edge/3
set levels = ( $&level_third $&level_two_thirds $&level_edge )

* The frozen tail gate and bias sit where the transient's are halfway through integration.
let t_mid = 0.5*(clk1b_edge + clk2b_edge)
let tail_gate = -1
let bias_mid = -1
meas tran tail_gate find v(xdut.tailgate) at=$&t_mid
meas tran bias_mid find v(xdut.bias) at=$&t_mid
set frozen_ok = 0
if tail_gate > 0 & tail_gate < 2*half & bias_mid > 0 & bias_mid < 2*half
  set frozen_ok = 1
  echo "tail_gate_v = $&tail_gate"
  echo "bias_v = $&bias_mid"
end
set tail_gate = $&tail_gate
set bias_mid = $&bias_mid
destroy all

* NOISE
* The frozen points sit at a third, two thirds and all of the output level that the transient
* reaches at the clk2b crossing, where t_int ends. At each point the hold resistors are scaled until
* the outputs sit at that level, which converges because the tail sets the current. The
* input-referred density is integrated from 1 Hz to 1/(2 t_int), and the worst point is the
* figure.
alter vnoise_tailgate dc = $tail_gate
alter vnoise_bias dc = $bias_mid
save all
set names = ( third two_thirds edge )
set vn_worst = 0
foreach point 1 2 3
  set rhold = 2000
  repeat 4
    alter rhold_p = $rhold
    alter rhold_n = $rhold
    op
    let level = 0.5*(v(noise_outp) + v(noise_outn))
    let rhold_next = $rhold*$levels[$point]/level
    set rhold = $&rhold_next
    destroy all
  end
  alter rhold_p = $rhold
  alter rhold_n = $rhold
  op
  let level = 0.5*(v(noise_outp) + v(noise_outn))
  echo "out_level_$names[$point]_v = $&level"
  noise v(noise_outp, noise_outn) vnoise_p dec 20 1 $f_max
  setplot noise2
  let vn_point = 1e3*inoise_total
  echo "vn_$names[$point]_mv = $&vn_point"
  let vn_worst = max($vn_worst, vn_point)
  set vn_worst = $&vn_worst
  destroy all
end
if $frozen_ok = 1
  echo "vn_mv = $vn_worst"
else
  echo "tail gate or bias missing from the transient"
end
echo "The noise figure is an estimate from .noise at frozen operating points, because ngspice has no periodic noise analysis."
.endc
.end
