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
* A second core is frozen in the integration phase: tail on, regeneration tails off, and the
* outputs held near their clk2-edge level by copies of the reset switches that stay on. The
* copies add channel noise that a real integration does not have, so the estimate errs high.
* Its inputs see only 50 ohm, so the kT/C of the array is left to the sampler's budget.
vnoise_p noise_inp_source 0 dc {vcm} ac 1
vnoise_n noise_inn_source 0 dc {vcm}
rnoise_p noise_inp_source noise_inp 50
rnoise_n noise_inn_source noise_inn 50
vnoise_clk1b noise_clk1b 0 0
vnoise_clk2b noise_clk2b 0 {vdd}
xnoise noise_inp noise_inn noise_clk1b noise_clk2b noise_outp noise_outn vdd 0 cmp_core
xnoise_latch noise_outp noise_outn noise_q noise_qb vdd 0 sr_latch
xhold_p noise_outp vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n noise_outn vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vdd) v(xdut.clk1b) v(xdut.clk2b)

* INTEGRATION TIME
tran 5p 4n
let half = 0.5*v(vdd)[0]
meas tran clk1b_edge when v(xdut.clk1b)=$&half fall=1
meas tran clk2b_edge when v(xdut.clk2b)=$&half fall=1
let t_int = clk2b_edge - clk1b_edge
let t_int_ns = 1e9*t_int
let f_max = 1/(2*t_int)
echo "t_int_ns = $&t_int_ns"
set f_max = $&f_max

* NOISE
* The input-referred density is integrated from 1 Hz to 1/(2 t_int).
* The transient's save list would leave the noise analysis with nothing to save.
save all
noise v(noise_outp, noise_outn) vnoise_p dec 20 1 $f_max
setplot noise2
let vn_mv = 1e3*inoise_total
echo "vn_mv = $&vn_mv"
echo "The noise figure is an estimate from .noise at a frozen operating point, because ngspice has no periodic noise analysis."
.endc
.end
