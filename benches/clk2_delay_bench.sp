* becsar clk2_delay: integration window into the core, and start-up of the tail bias
.include $ROOT/cells/cmp_core.spice
.include $ROOT/cells/sr_latch.spice

.param tclk={1/60meg}
.param tedge=100p
.param tstart=2n

* SUPPLY, CLOCK AND ENABLE
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50
ven en_source 0 {vdd}
ren en_source en 50

* BLOCK AND ITS LOAD
* The core is held at 0.6 V with 1 mV between its inputs, so every decision resolves into the
* SR latch as it does in the converter.
xdut clk en clk1b clk2b tailgate bias vdd 0 clk2_delay
vinp inp 0 0.6005
vinn inn 0 0.5995
xcore inp inn clk1b clk2b tailgate bias outp outn vdd 0 cmp_core
xlatch outp outn q qb vdd 0 sr_latch
cflop q 0 2f $ input of the flip-flop that registers q

* START-UP
* A second copy with its clock gated off sees its supply ramp from 0 V, so its tail bias must
* leave the zero-current state on its own.
vramp vdd_ramp 0 pwl(0 0 1n 0 3n {vdd})
xstartup 0 0 startup_clk1b startup_clk2b startup_tailgate startup_bias vdd_ramp 0 clk2_delay

.control
set num_threads=1
save v(vdd) v(clk1b) v(clk2b) v(bias) v(startup_bias)
tran 5p 160n

let vddnow = v(vdd)[0]
let half = 0.5*vddnow

* INTEGRATION WINDOW
* Taken at the fourth clk1b fall, well after the operating point, with both edges checked
* for order and distance.
let clk1b_fall = 0
let clk2b_fall = 0
meas tran clk1b_fall when v(clk1b)=$&half fall=4
meas tran clk2b_fall when v(clk2b)=$&half fall=1 from=$&clk1b_fall
let t_int = clk2b_fall - clk1b_fall
if clk1b_fall > 50n & t_int > 0 & t_int < 5n
  let t_int_ns = 1e9*t_int
  echo "t_int_ns = $&t_int_ns"
else
  echo "clk1b or clk2b edge missing or out of order"
end

* START-UP
* The time is that of the last entry into a 1 mV band around the copy's final bias, from the
* end of the supply ramp. The final bias must also be that of the operating point.
let startup = v(startup_bias)
let startup_final = startup[length(startup) - 1]
let bias_dc = v(bias)[0]
let startup_error_mv = 1e3*abs(startup_final - bias_dc)
let startup_band = abs(startup - startup_final)
let band_edge = 1m
let startup_settle = 0
meas tran startup_settle when startup_band=$&band_edge fall=last
let startup_ns = 1e9*(startup_settle - 3n)
if startup_ns > 0 & startup_settle < 150n & bias_dc > 0 & bias_dc < vddnow & startup_error_mv < 10
  echo "bias_v = $&bias_dc"
  echo "startup_error_mv = $&startup_error_mv"
  echo "startup_ns = $&startup_ns"
else
  echo "start-up copy never settled on the operating point"
end
.endc
.end
