* becsar sr_latch: set and reset delays into the flip-flop input, and q with both inputs held high
.param tedge=150p
.param plateau={0.6*vdd}

* SUPPLY AND LOAD
vvdd vdd 0 {vdd}
xdut s r q qb vdd 0 sr_latch
cflop q 0 2f $ input of the flip-flop that registers q

* CORE OUTPUTS
* Each decision starts from reset with both inputs low. Both rise together to the core's
* regeneration plateau, near 0.6 vdd at every corner, and 150 ps later one goes on to vdd while
* the other falls back. Decisions start at 1, 5, 9 and 13 ns: r wins, which leaves q low after
* power-up, then s wins, r wins, and none, where both stay on the plateau to the end.
vs s 0 pwl(0 0
+ 1n 0 {1n+tedge} {plateau} {1n+2*tedge} {plateau} {1n+3*tedge} 0
+ 5n 0 {5n+tedge} {plateau} {5n+2*tedge} {plateau} {5n+3*tedge} {vdd} 8n {vdd} {8n+tedge} 0
+ 9n 0 {9n+tedge} {plateau} {9n+2*tedge} {plateau} {9n+3*tedge} 0
+ 13n 0 {13n+tedge} {plateau})
vr r 0 pwl(0 0
+ 1n 0 {1n+tedge} {plateau} {1n+2*tedge} {plateau} {1n+3*tedge} {vdd} 4n {vdd} {4n+tedge} 0
+ 5n 0 {5n+tedge} {plateau} {5n+2*tedge} {plateau} {5n+3*tedge} 0
+ 9n 0 {9n+tedge} {plateau} {9n+2*tedge} {plateau} {9n+3*tedge} {vdd} 12n {vdd} {12n+tedge} 0
+ 13n 0 {13n+tedge} {plateau})

.control
set num_threads=1
save v(vdd) v(s) v(r) v(q)
tran 2p 16n

let vddnow = v(vdd)[0]
let half = 0.5*vddnow

* SET
* q rises as soon as s passes the input inverter, while r is still on the plateau.
let s_set = 0
let q_set = 0
meas tran s_set when v(s)=$&half rise=1 from=5n
meas tran q_set when v(q)=$&half rise=1 from=$&s_set
let t_set = q_set - s_set
let set_found = 0
if s_set > 5n & t_set > 0 & t_set < 2n
  let set_found = 1
  let t_set_ns = 1e9*t_set
  echo "t_set_ns = $&t_set_ns"
else
  echo "set edge missing or out of order"
end

* RESET
* On the plateau r has already raised qb, so q falls once s falls back through the inverter.
* The delay is therefore taken from that s edge, which is where the core's decision shows.
let s_reset = 0
let q_reset = 0
meas tran s_reset when v(s)=$&half fall=1 from=9n
meas tran q_reset when v(q)=$&half fall=1 from=$&s_reset
let t_reset = q_reset - s_reset
let reset_found = 0
if s_reset > 9n & t_reset > 0 & t_reset < 2n
  let reset_found = 1
  let t_reset_ns = 1e9*t_reset
  echo "t_reset_ns = $&t_reset_ns"
else
  echo "reset edge missing or out of order"
end

if set_found > 0 & reset_found > 0
  let t_delay_ns = 1e9*max(t_set, t_reset)
  echo "t_delay_ns = $&t_delay_ns"
end

* UNRESOLVED
* Both inputs sit on the plateau for the last 2.8 ns, as after a decision that never resolves.
let last = length(v(q)) - 1
let q_held = v(q)[last]
let s_held = v(s)[last]
let r_held = v(r)[last]
if q_held > -0.1 & q_held < vddnow + 0.1 & s_held > half & r_held > half
  let q_rail_margin = min(abs(q_held), abs(vddnow - q_held))
  echo "s_held_v = $&s_held"
  echo "r_held_v = $&r_held"
  echo "q_rail_margin_v = $&q_rail_margin"
else
  echo "unresolved case off its plateau"
end
.endc
.end
