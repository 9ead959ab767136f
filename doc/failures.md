# Design failures

Each entry is a failure met while designing, with its cause and the fix or its state. Figures
name the bench and corner that gave them, all on the schematic with `signoff sim`.

## Sampler distortion of the transmission gate

The first sampling switch was a transmission gate, and its sampler-only SNDR missed the row
of 64 dB at ss_cold and at tt.

- Cause: the switch PMOS releases a channel charge that is not linear in vin, because the lvt
  device turns off below about 0.4 V. At ss_cold and 1.62 V the NMOS stops conducting above
  about 1.0 V, so the PMOS alone carries the top of the range with a large Ron.
- First cut (NMOS 30 um, PMOS 60 um, NMOS opening first): 48.7 dB at tt. The third harmonic
  was 3.7 mV and did not move at fin/7, so the error is static. Freezing the bodies left it
  unchanged.
- Attempts at tt, widths of NMOS/PMOS in um:

  | attempt | change | sampler SNDR |
  |---|---|---|
  | A | 40/20 | 55.6 dB |
  | B | 40/20, PMOS opening two stages before the NMOS | 60.5 dB |
  | C | 40/20, PMOS opening four stages early | 52.8 dB |
  | D | 60/20, timing of B | 63.4 dB |
  | E | D with the bodies released after the NMOS opens | 63.9 dB |
  | F | E with a 10 um PMOS | 62.3 dB |

- At ss_cold, E gave 47.0 dB (51.5 dB at a low input frequency). A 40 um PMOS gave 51.2 dB at
  ss_cold but 55.5 dB at tt and Cp/Ctot of 8.42 % at ff_hot. A 90 um NMOS gave 45.4 dB.
- Fix: a bootstrapped NMOS switch whose body is the bottom plate of the boost capacitor. It
  gives 69.2 dB at tt, 70.3 dB at ss_cold and 84.3 dB at ff_hot (`sampler`, schematic). The
  change to the architecture is in the design review.

## Bootstrapped switch

- The first bootstrap left the capacitor pair floating at the hold edge. It collapsed and
  pulled the bottom plate to -0.6 V, with 12 dB at ss_cold and 971 mV of junction forward
  bias. The bottom plate is now grounded from the falling edge of `sample`.
- A body driven through its own boosted NMOS forward-biased by 1.0 V. The body is now the
  bottom plate itself, released about 1 ns after tracking starts.
- A pull-up of the PMOS gate node that was gated by the boosted gate fought the boost at the
  start of tracking, lost 11 % of the charge and forward-biased the charging PMOS. The pull-up
  now takes `sample` directly.
- At ngspice's default tolerances the sampler SNDR was set by the simulator's own error
  (69 dB at tt, 84 dB with reltol of 1e-5), and the stress read low. The bench now runs with
  reltol of 1e-5.
- The attenuation group of 32 units had been set for the transmission gate's Cp and gave
  2.47 to 2.50 Vpp of full scale with the bootstrapped switch. Weights 16 and 2 now give
  2.42 to 2.45 Vpp.
- `stress_max_v` was then 2.06 V at ss_cold and ff_hot and 2.02 V at tt against 1.98 V. At
  the sampling edge the gate PMOS saw the boost plate while the gate discharged, and the
  rising edge of `sample` kicked its gate node about 80 mV above vdd. The stress entry below
  follows it to the fix.

## Kit diodes in transient

The well junctions of the sampling switch were first the kit's diodes. Their internal series
resistance of about 1e-9 ohm makes ngspice's transient show 20 to 70 times the small-signal
capacitance and microamperes of false current. The junctions are now zero-bias capacitors
built from the kit's own junction parameters, and forward bias is checked from node voltages.

## Logic one cycle late under Verilator

Verilator starts every register at 0 and a reset that is low from time 0 never gives a falling
edge, so the reset branch never ran and the first conversion came one cycle late. The cycle
counter now resets to zero and holds the coming cycle.

## Library that fails to load

When d_cosim cannot load its library, ngspice only warns and every logic output stays low.
The converter benches read `valid` beside each code and fail when it is low.

## Comparator bench fixture

- The kit's MIM `mult` scales only the mismatch draw, so w=l=1 with mult=512 gave 2.6 fF in
  place of the array's 1.4 pF. The fixture uses one MIM of 26.3 by 26.3 um (1.40 pF at tt).
- The offset search started from the operating point, where the SR latch settles at mid-rail.
  Its loading read as a false offset of 0.3 to 0.8 mV. The deck now sets q low and qb high
  with `.ic`.

## Comparator clk2 delay and tail

- The skewed delay chain was first wired backwards. It delayed the reset edge instead of the
  clk1 edge, and with long devices clk2b never released. The weak devices now sit where only
  the falling clk1b edge is delayed.
- The first tail (6/0.15) was too strong. The pair ran in deep triode at 0.1 V and the
  estimated shift sigma was about 14 mV. A 3/0.5 tail replaced it.
- Both comparator outputs rise to about 1 V before they split, so the SR latch shows q and qb
  high for a moment and a rising q edge reads early. `decision` reports the slower falling
  edge, which is a true decision.

## Comparator offset shift and noise at low common mode (open)

The offset shift between 0.6 V and 0.1 V misses its limit of 1.5 mV on the worst of 30
samples, and the noise at ff_hot misses 0.8 mV at 0.1 V and at the floor.

- Cause: at 0.1 V the pair's source sits at about vcm + |Vt| + Vov, and the latch sources must
  sit |Vt| above the outputs, so the pair enters triode once the outputs have risen 0.1 to
  0.2 V. The latch PMOS Vt mismatch (about 3.3 mV a device at 32/0.35) then moves sp and sn
  and unbalances the pair current directly, with a weight that differs between the two
  common modes. At ss_cold the regeneration tails' current-factor mismatch, referred through
  1/pre-gain, takes over.
- Attempts, worst 30-sample shift at tt / ss_cold / ff_hot in mV (`offset`, schematic):

  | attempt | change | worst shift | noise at ff_hot, 0.1 V |
  |---|---|---|---|
  | 1 | first cut, tail 6/0.15, latch PMOS 4/0.35 | 4.9 (tt, 5 samples) | |
  | 2 | latch PMOS 16, then 32 um, clk2 tails 16 um | 2.32 / 2.66 / 4.96 | |
  | 3 | pair 16/0.35 and a slower chain | 3.03 / 2.49 / 6.32 | 0.96 mV |
  | 4 | pair 12/0.5, a higher lvt threshold for headroom at 0.1 V | 2.05 / 3.10 / 2.98 | 0.85 mV |
  | 5 | attempt 4 with latch PMOS 48 um | 2.42 / 3.52 / 2.03 | |
  | 6 | attempt 4 with a flatter delay chain (t_int 0.99 / 0.77 / 0.67 ns) | 1.83 / 1.95 / 4.03 | |
  | 7 | attempt 4 with lvt regeneration tails | 1.95 / 2.32 / 8.13 | |

- Rejected without a full run: the latch PMOS body on its source or on the tail node, which
  collapses the pre-gain to 0.2 to 1.2, and clk2 earlier than about 0.3 ns.
- State: attempt 4 is kept, because it has the lowest worst corner (3.10 mV). Once the
  fixture's input switch opened during decisions, so that kickback lands on a floating node,
  the same circuit reads 1.78 / 2.98 / 3.59 mV in the CI sign-off run. More integration
  time helps ss_cold and noise but hurts ff_hot, where it removes a 1/G term at 0.6 V that
  partly cancels the triode term at 0.1 V. The rows stay in the pending list with these
  figures.
- Note that the sigma that `signoff sim` prints is that of the magnitude of the shift. The
  sigma of the signed shift is 1.5 to 1.9 times larger, and that is the one the budget's
  0.4 mV target means.

## Comparator benches that measured below their common mode

Three faults in the comparator benches changed what the rows measured, so the benches were
repaired before the comparator was changed.

- The fixture's input switch dumped 13 to 43 mV of channel charge on the held input, so every
  row ran below its common mode and the floor row below ground. Both sources now carry a common
  trim, set by two short runs to the first clk1 edge, and `decision` and `offset` print the held
  common mode. It is within 0.21 mV of the row's at every corner (`held_common_mode`).
- The noise bench held its frozen outputs through copies of the reset NMOS, whose channel noise
  was most of the estimate. The holds are now noiseless resistors scaled until the outputs sit
  at a third, two thirds and all of the level that the transient reaches at the clk2b crossing,
  and the worst of the three is the figure.
- `decision` read the rising q edge while both comparator outputs were above the SR latch's trip
  point. Each decision is now taken where q and qb have separated by vdd/2, and the pair is read
  50 ps before the clk2b crossing.
- Each offset search step is now a decision at -50 mV, a reset phase and the decision under
  test, as in the converter, instead of one decision from the operating point.

Figures of the unchanged comparator on the repaired benches (`signoff sim` of `decision`,
`noise` and the 30-sample `offset` at each corner, schematic):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision time, worst vcm | 1.05 ns | 1.41 ns | 0.91 ns |
| pregain, 0.6 / 0.1 V / floor | 2.25 / 2.34 / 2.13 | 4.12 / 5.85 / 5.75 | 0.72 / 0.76 / 0.68 |
| pair Vsd - Vdsat at 0.1 V | -0.14 V | -0.09 V | -0.20 V |
| t_int | 0.52 ns | 0.84 ns | 0.38 ns |
| noise at 0.1 V / floor | 0.48 / 0.60 mV | 0.28 / 0.39 mV | 0.93 / 1.05 mV |
| offset shift, worst of 30 | 1.78 mV | 2.91 mV | 2.95 mV |
| shift to the floor, worst of 30 | 2.66 mV | 3.49 mV | 4.71 mV |

## Offset breakdown by device

`make breakdown` steps the threshold of one device at a time by 5 mV, with mismatch off, and
searches the offset at 0.6 V, 0.1 V and the floor. The weight is the offset per volt of step,
and the shift sigma is the weight difference times the kit's threshold sigma of that device,
counted for both devices of a pair. Figures of the comparator before the changes below:

| device | sigma | weight 0.6 / 0.1 V / floor at tt | shift sigma tt / ss_cold / ff_hot |
|---|---|---|---|
| input pair, 12/0.5 lvt | 4.45 mV | 0.80 / 0.79 / 0.78 | 0.06 / 0.00 / 0.15 mV |
| latch PMOS, 32/0.35 lvt | 3.25 mV | 0.03 / -0.14 / -0.23 | 0.79 / 0.52 / 0.76 mV |
| latch NMOS, 4/0.3 | 3.06 mV | -0.20 / -0.17 / -0.18 | 0.13 / 0.15 / 0.30 mV |
| regeneration tails, 16/0.15 | 3.78 mV | -0.22 / -0.18 / -0.19 | 0.26 / 0.81 / 0.34 mV |
| reset NMOS, 1/0.15 | 8.67 mV | 0 / 0 / 0 | 0 / 0 / 0 mV |
| tail | 4.78 mV | 0 / 0 / 0 | 0 / 0 / 0 mV |
| all, root sum of squares | | | 0.84 / 0.97 / 0.90 mV |

The latch PMOS pair dominates at tt and ff_hot, and the regeneration tails at ss_cold. The pair
cancels between the two common modes, as it should.

## Bootstrapped switch stress

The first bootstrap put 2.06 V across the discharge cascode at ss_cold, because the gate PMOS
was still on when the gate discharge started, and the rising `sample` edge kicked pgate 81 mV
above vdd at ff_hot. The bootstrap was rebuilt so that the rising hold edge lifts pgate through
a 102 fF MIM close to the boosted plate, which turns the gate PMOS off before the gate moves.
The gate then discharges onto the bottom plate, and no device ties a boosted node to vss.
Figures are the worst device pair of `stress_max_v` (`sampler`, schematic), with the crossings
from benches/extra.toml.

| attempt | change | stress |
|---|---|---|
| 1 | kick capacitor on pgate, gate discharged onto the bottom plate | 2.10 to 2.31 V at ff_hot |
| 2 | later and slower grounding of the bottom plate, 4 um xmpb, xmpu, weak keeper | 1.84 V tt, 2.03 V ff_hot, 2.04 V at ss with 1.98 V |
| 3 | 133 fF on the bottom plate, 3 um xmd, 7 by 7 um kick capacitor | 1.859 / 1.865 / 2.025 V at tt / ss_cold / ff_hot, 2.031 V at ss with 1.98 V |

Attempts 1 and 2 ran on a copy of the bench netlist at the corner models, attempt 3 through
`signoff sim`. Failures met on the way:

- The kick capacitor pinned pgate when the plates were grounded, up to 0.6 V above the boosted
  plate. The bottom plate is now grounded about 1 ns after the hold edge, through a weak pull-up.
- Gate charge dumped onto the floating bottom plate lifted the body 0.33 to 0.39 V above the
  held top plate. A 133 fF MIM on the bottom plate takes it.
- At 1.62 V, cap low and vin at 0 V, pgate reached only 0.97 V and the switch stayed on in hold.
  xmpu, xmd in the p-well and a 7 by 7 um kick capacitor (5 by 5 um failed) fixed it.
- A 0.84 um keeper on pgate beat the lift even at tt, so it stays at 0.42/0.15.
- An xmin of 4 to 6 um shorted vin through xmbh for 1 to 3 ns at the track edge.
- The sampler bench drove vinn to -41 mV between 400 and 405 ns. The sines now start at 406 ns.
- A full-scale step at the track edge lifted the bottom plates at vref by 0.40 V through the
  array. A second lvt PMOS to vref on weights 256 to 8 now holds them while tracking, which
  keeps every driver junction within 236 mV (`junction_fwd_mv` now searches the array).

State after attempt 3: the row was met at tt and ss_cold and missed at every 1.98 V corner. In hold the boosted
plate and pgate sit at vdd while the gate and bottom plate sit at 0 V, so the limit equals the
supply and any coupling passes it. The next step is margin on those pairs, for example driving
the bottom-plate ground and xmps from vdd less a threshold. The hold pedestal grew, so the last
decision's common mode is now 2 to 15 mV, and the comparator's floor rows moved from 15 mV to
0 V. The sampling edge is slower (turn-off 164 to 244 ps, was 76 to 121 ps), and the sampler
SNDR stays at or above 80 dB.

### 5 V devices

The kit's thick-oxide devices (`sky130_fd_pr__nfet_g5v0d10v5` and `pfet_g5v0d10v5`) are rated
for 5 V across the gate oxide and 10.5 V from drain to source (XSCHEM device symbols for the
SkyWater SKY130 PDK, in the kit, section "Device list"). In the combined library they are the
`nhv_model` and `phv_model` bins, from L = 0.5 um and W = 0.42 um. `sampler` now holds the 1.8 V devices to
1.98 V (`stress_max_v`) and the 5 V devices to the 5.0 V gate rating (`stress_5v_max_v`, row
`switch_stress_5v`), which is the lower of the two ratings.

The baseline was taken first. The search had left out the phase drivers and the delay chain,
and with every device of the cell in it the figure at ff_hot is 2.185 V, not 2.025 V. The hold
edge couples 0.2 V above vdd into `sample_late` through the gates of the long devices, and pgate
keeps rising after `hold` has settled, which lifts `hold` 0.1 V above vdd through xck. At a
1.98 V supply the limit equals the supply, so a device with one terminal on a rail and the
other on a node that passes the rail by even 1 mV misses it. Figures of `sampler` at ff_hot
(`signoff sim signoff/becsar.toml sampler --corner ff_hot -j 2`, schematic):

| attempt | change | 1.8 V stress | 5 V stress | SNDR | junction | turn-off |
|---|---|---|---|---|---|---|
| baseline | every device in the search | 2.185 V (xl1n) | | 81.4 dB | 275.9 mV | 173 ps |
| 4 | 5 V devices on the boosted nodes (xmt, xmg, xmpb, xmpk, xmd, xmin, xmbh, xmps), cascode xmpc dropped | 2.184 V (xl1n) | 2.83 V | 68.0 dB | 336.7 mV | 465 ps |
| 4b | as 4 with 16 um xmd and 8 um xmpb | 2.180 V (xl1n) | 2.79 V | 68.3 dB | 297.9 mV | 440 ps |
| 5 | every device but xmn 5 V, 30/15 um hold driver, xmpu dropped | 1.955 V (xmn) | 2.81 V | 69.0 dB | 301.6 mV | 466 ps |
| 5b | as 5 with a 15/8 um hold driver | 1.943 V (xmn) | 2.80 V | 68.7 dB | 298.7 mV | 520 ps |
| 6 | as 5b with the gate discharged to vss, 15/4 um hold driver, 8 um xmin, 3 um xmg | 1.863 V (xmn) | 3.09 V | 72.5 dB | 275.6 mV | 227 ps |
| 7 | as 6 with a 22 um xh1p | 1.872 V (xmn) | 3.12 V | 76.0 dB | 275.5 mV | 195 ps |

- Attempt 4 left the drivers and the chain overstressed. Its weaker xmpb did not drag pgate
  down with the plates when the bottom plate was grounded, and pgate passed the boosted plate
  by 0.34 V, which forward-biases xmpb's drain.
- In attempt 5 the 45 um of driver pulled `hold` 0.37 V below vss at ss_cold through its
  gate-drain charge on the falling `sample` edge (368 mV of forward bias). A 15/8 um driver gave
  294 mV there and met every row at the three corners, but at ss with 1.98 V and -40 C xmn saw
  2.004 V. pgate's lift coupled through xmd's 16 um gate and raised the switch gate 0.11 V above
  the boosted plate, while the gate charge lifted the bottom plate 41 mV above vin.
- Attempt 6 met every row. The gate now discharges to vss through xmd, gated by `hold`, as in the
  classic bootstrapped switch. xmd sees up to vin plus the capacitor voltage (3.2 V), which the
  5 V device takes. No gate charge reaches the bottom plate, so the body no longer rises above
  the held top plate. A 4 um xh1n brings the largest forward bias at ss_cold to 234 mV, and a
  3 um xmg closes the switch slowly enough at ss with 1.98 V and -40 C, where 6 um lifted the
  array's bottom plates 306 mV above vref and gave xmn 1.977 V.
- Attempt 7 is kept. A wider xh1p lifts pgate sooner and wins back part of the linearity that
  attempt 6 lost (below). At tt 30 um gives 87.1 dB, but at ss_cold its gate-drain charge pulls
  `hold` 0.29 V below vss on the falling `sample` edge (292.7 mV of forward bias), so 22 um is
  kept with 265 mV there.

Figures of attempt 7 (`signoff sim signoff/becsar.toml sampler --corner tt,ss_cold -j 2`, the
same at ff_hot, and `signoff sim benches/extra.toml sampler` at the four crossings, schematic):

| corner | 1.8 V stress | 5 V stress | SNDR | Cp/Ctot | droop | junction | largest Ron | turn-off |
|---|---|---|---|---|---|---|---|---|
| tt | 1.743 V | 3.02 V | 81.3 dB | 4.12 % | 0.0005 LSB | 241.1 mV | 28.0 ohm | 242 ps |
| ss_cold | 1.602 V | 2.91 V | 82.0 dB | 3.23 % | 0.0000 LSB | 265.0 mV | 29.0 ohm | 367 ps |
| ff_hot | 1.872 V | 3.12 V | 76.0 dB | 5.35 % | 0.109 LSB | 275.5 mV | 35.3 ohm | 195 ps |
| ss_cold_high_supply | 1.941 V | 3.21 V | 77.0 dB | 3.24 % | 0.0000 LSB | 244.0 mV | 22.6 ohm | 218 ps |
| ss_cold_cap_low | 1.572 V | 2.88 V | 79.5 dB | 5.64 % | 0.0001 LSB | 266.2 mV | 30.1 ohm | 362 ps |
| ff_hot_cap_high | 1.910 V | 3.16 V | 84.4 dB | 3.06 % | 0.064 LSB | 273.0 mV | 34.7 ohm | 199 ps |
| ff_hot_low_supply | 1.542 V | 2.82 V | 83.2 dB | 5.34 % | 0.089 LSB | 227.3 mV | 43.5 ohm | 259 ps |

Only xmn is still a 1.8 V device, and it sets `stress_max_v` at every corner. Its gate-source
voltage is the capacitor voltage less the share taken by the gate node, so its margin at ss
with 1.98 V and -40 C is 39 mV.

The price is linearity. The sampler SNDR fell from 95.7 / 85.9 / 81.4 dB to 81.3 / 82.0 /
76.0 dB at tt / ss_cold / ff_hot, set by the third harmonic (-76.1 dBc at ff_hot). With the
15 um driver of attempt 6 it was 75.3 / 80.6 / 72.5 dB, and with only the hold driver put back
to the former 6/3 um 1.8 V inverter the same circuit gives 98.3 dB at tt, so the speed of the
5 V driver of `hold` sets it. A three-stage 5 V driver (4/2, 12/6 and 36/8 um) did not help
(72.8 dB at tt), nor did xmd on its own two-stage 5 V driver behind `hold`, which came later
than the lift (73.3 dB at tt and 308.9 mV of forward bias at ss_cold). The sampling instant
moves by 20 ps over the input range with the three-stage driver and by 13 ps with the thin one,
with similar curvature, and the tracking error 1 ns before the edge is the same in both, so the
mechanism at the hold edge is not found yet. At -1 dBFS 76.0 dB is about 0.12 mV rms, small beside the
0.68 mV of quantisation.

The whole converter on attempt 7 (`signoff sim signoff/becsar.toml dc_codes`, comparator
extracted) deviates from the endpoint fit by at most 1.0 / 0.43 / 0.57 LSB at tt / ss_cold /
ff_hot, agrees with the model within 1 LSB and clips no code. At tt the switch of commit 8299a3b
gives 0.43 LSB, and the new one raises the codes at -1.05 and -0.75 V by one, as its gain error
grows from -1.45 to -1.56 %. Power at tt rose from 0.174 to 0.178 mW.

No `.noise` deck contains the switch, so the kit's negative thermal noise of a fully-on
`nfet_g5v0d10v5` reaches no figure.

### Layout of the 5 V devices

The switch is not drawn. Its layout will need the following, from the kit's Magic technology
file for sky130A (DRC section):

- HVI (thick oxide) over every 5 V device, 0.7 um from any LV n-well or other HVI (hvi.5), and
  the 5 V devices' own gate length of at least 0.5 um.
- The boosted n-well as an HV n-well that holds only the HV diffusion of xmt, xmg and xmpb
  (diff/tap.21), 2.0 um from every other n-well, the deep n-well ring of xmn included (nwell.8).
- HVNTM over the HV n+ diffusion, 0.7 um wide and spaced (hvntm.1 and hvntm.2).
- xmn stays a 1.8 V device in its isolated p-well, and no 5 V device shares that p-well now.
- The 5 V NMOS sit in the substrate with their own taps, outside the deep n-well.

## Comparator levers on the repaired benches

Three levers were tried side by side on the repaired benches, each in its own copy of the
design. Worst 30-sample shift at tt / ss_cold / ff_hot (`offset`, schematic; the floor search
ran at 15 mV in these attempts):

| attempt | change | shift | shift to the floor | other figures |
|---|---|---|---|---|
| 8 | latch PMOS bodies on their own sources, faster chain | 14.7 mV at tt | 14.5 mV at tt | pregain -0.2 to -0.47 at every corner |
| 9 | latch PMOS 128/0.35, four times the area | 2.56 / 4.42 / 0.88 | 2.34 / 4.64 / 1.98 | decision time 1.91 ns at ss_cold, pregain 0.09 to 0.16 at ff_hot |
| 10, V1 | held tail current and a chain that tracks it, 24 uA reference | 1.15 / 1.10 / 1.56 | 1.86 / 1.81 / 2.91 | pregain 2.74 / 4.53 / 1.73 at 0.1 V |
| 10, V2 | as V1 with a 48/0.5 reference NMOS and a 2.5/0.5 chain copy | 1.07 / 1.05 / 1.29 | 1.56 / 1.73 / 2.64 | pregain 2.33 / 3.91 / 1.48 at 0.1 V |
| 10, V3 | V2 at 21 uA with a 2.9/0.5 chain copy | 1.15 / 1.03 / 1.32 | 1.64 / 1.61 / 2.61 | pregain 2.21 / 3.66 / 1.32 at 0.1 V |

- Attempt 8: with their bodies on their sources the latch PMOS conduct at once, the outputs rise
  to 0.6 V before clk2 and the latch keeps the previous decision's sign, so the pregain at the
  clk2 edge is negative. Rejected.
- Attempt 9: the pair stays saturated at 0.1 V (margin +0.03 V at ff_hot), which takes the
  shift at ff_hot to 0.88 mV, but the outputs rise only 0.09 V before clk2, the pregain falls
  below 1 and the latch's own offset grows (20 mV on one tt sample). Rejected.
- Attempt 10 is kept as V2. The tail gate sits on a Vgs/R reference while integrating (a
  res_high_po resistor and an lvt NMOS near weak inversion, whose threshold falls with
  temperature while the resistor rises), and the first stage of the clk2 chain is charged by a
  copy of the tail on its own gate, so the window follows C/I. The tail current at
  mid-integration is 43 to 51 uA at every corner (189 uA at ff_hot before), the output rise at
  clk2 is 0.13 to 0.18 V at every corner, and the pregain at ff_hot rose from 0.76 to 1.48.
  Power at tt rose from 0.076 to 0.148 mW (`sine`).
- `make breakdown` on V2 (floor at 0 V) gives a shift sigma of 0.51 / 0.57 / 0.56 mV at
  tt / ss_cold / ff_hot, against 0.84 / 0.97 / 0.90 mV before. The latch PMOS still dominates
  (0.47 / 0.36 / 0.56 mV), and at the floor it alone gives 0.88 / 0.79 / 0.97 mV, because its
  weight keeps growing as the pair goes further into triode (-0.15, -0.27 and -0.04 at the
  floor against 0.04, -0.10 and 0.17 at 0.6 V). The regeneration tails fell from 0.81 to
  0.42 mV at ss_cold.
- With the three blocks drawn and the longer drawn window, the CI run of commit ae6b9e6 gives a
  worst shift of 1.29 / 1.13 / 1.25 mV and noise at the 0 V floor of 0.41 / 0.34 / 0.74 mV,
  so the floor noise row, 0.81 mV at ff_hot on the schematic, is now met.
- Still open: the shift to the floor at ff_hot, 2.27 mV drawn. There the lvt pair's gm/Id is about 6.9 and it
  enters triode at the floor (margin -0.135 V). A longer pair (12/0.75 gives about +0.08 V)
  would help but adds top-plate parasitic, which shrinks the full scale below 2.4 Vpp at
  ff_hot.

Failures met while building attempt 10:

- A strong start-up pull on `bias` held the reference in a second state at ss_cold, with
  `bias` at x and both reference NMOS off. The start-up now lifts y and pulls `bias` weakly.
- The start-up inverter tripped above x at ff_hot (x is 0.41 V), stayed on and gave 140 uA of
  tail. Its NMOS is now a third of the reference NMOS.
- The tail gate dumped C(vdd - bias) into `bias` and kicked it 15 to 50 mV into the
  integration. A 1 pF MIM and a 27 fF MIM to clk1b, which takes the charge back, fix it.
- An lvt PMOS pass to the tail gate leaked in reset at ff_hot, and with its body on the tail
  gate it injected -49 mV. The pass is now a regular PMOS beside an lvt NMOS in deep n-well
  with its body on `bias`.
- A switch in the source of the starved chain stage degenerated it (t_int 1.5 ns at ss_cold),
  and one at its drain shared charge and fired clk2 at once. The tail copy is not switched.
- The tail node and latch sources charge before the outputs move, and that time does not scale
  as C/I. A 2 uA bleed keeps them near their integration levels in reset.

## Drawn comparator blocks

`sr_latch`, `cmp_core` and `clk2_delay` are drawn by Magic scripts from the kit's device
generators. Failures met while drawing them:

- Via pads 0.32 um wide on metal1 0.26 um wide left 0.105 um notches (met1.2). Wires that carry
  a via are now exactly as wide as the pads.
- A device with one gate contact is off centre, so devices placed at -w/2 came out shifted.
  Each device is placed by its measured gate edge.
- Dummy fingers in the input pair's diffusion had sp or sn on a terminal, and LVS kept them,
  because it drops only a dummy whose terminals are all on one net. The dummies then sat in
  their own diffusion with every terminal on vdd, which left the pair's end fingers at a
  diffusion end. Each half of the pair now ends on a tail source, which it shares with a dummy
  gated off by vdd, and the schematic carries the three dummies, so LVS matches them.
- The right half of the pair was placed 0.7 um off, which shorted inn to vdd. LVS caught it.
- With sp beside the tail track and sn not, sn carried 0.8 fF more coupling to the tail. The
  two tracks now cross at the axis (0.06 fF apart). 0.2 fF from outn to clk2b moves the offset
  by more than 2.6 mV, and the output crossing was placed to keep the extracted core's own
  offset at -0.15 to -0.45 mV.
- The first floor plan of `clk2_delay` ran channel tracks under the delay chain and the 22 um
  MIM over it, which put 3 fF on delay1 and a 1.22 ns window at tt. The chain now sits at the
  end of the row, clear of tracks and the MIM.
- A metal4 bridge crossed the small MIM's bottom-plate strip and shorted clk1b to `bias`. LVS
  caught it, and the route goes round.
- Two generated device cells had the same name, and Magic drew the second over the first.
  Every cell name now carries its W and L.
- The kit's Magic generators have no `res_high_po` of free width here. The reference resistor is
  `sky130_fd_pr__res_high_po_1p41` at w=1, which extracts as res_high_po w=1 l=55.

The drawn blocks move the comparator's timing. Extraction added 0.12 ns to the core at
ss_cold, and about 1.5 fF of wiring on each chain node made the drawn window about 35 % longer
than the schematic's (1.22 against 0.90 ns at ss_cold), which put the decision time at 1.97 ns
against the 2.0 ns limit. The chain's tail copy was widened from 2.5 to 3.4 um, which gives a
1.15 ns window and 1.88 ns at ss_cold. The window shortens only weakly with width, because the
copy's own drain junction loads delay1, and about 4.3 um would be needed for 1.8 ns.

## Start-up of the tail reference

A review of the reference found its start-up inverter still on at ff_hot. x sits at 0.41 V
there, the start-up NMOS beat the 0.42/4 pull-up by only 18 %, and the start-up node sat at
0.59 V, so the start-up devices carried part of the reference current. A longer pull-up lets go,
but the supply ramp couples into x through its long gate at ss_cold and slows the start. On the
drawn netlist only 5.4 to 7.6 um met both the start-up row (100 ns) and a low start-up node:

| pull-up length | start-up at ss_cold | start-up node at ff_hot |
|---|---|---|
| 4 um | 74 ns | 0.67 V |
| 6.5 um, kept | 94 ns | 0.053 V |
| 8 um | 103 ns | 0.036 V |
| 12 um | 129 ns | 0.02 V |

Margins were thin on both sides, and at the crossing of ff with high passives the node sat at
0.335 V. The start-up now lets go on the reference current itself: a 1.5/0.5 copy of the
reference PMOS lifts a sense node against a 0.42/12 pull-down, and the sense node turns on an
NMOS that holds the start-up node at 0 V. The pull-up stays 0.42/6.5. Drawn, the node reads
0.0005 / 0.0001 / 0.001 V at tt / ss_cold / ff_hot and 0.003 V at ff with high passives, and the
start-up takes 47 / 73 / 26 ns.

- A 0.5/0.5 sense copy (about 2 uA) could not lift the sense node against a 0.42/8 pull-down
  gated on vdd, which carries more, and the start-up node stayed at 0.325 V. The copy is now a
  quarter of the reference PMOS.
- With the 0.42/8 pull-down the node read 0.029 V at ff with high passives. A 0.42/12 pull-down
  lifts the sense node further and brings it to 0.003 V.

## Array mismatch drawn at one unit's area

signoff simulates the kit's combined library, whose `cap_mim_m3_1` draws its mismatch as
0.47 % of C over the square root of `wc lc mult` and has no `mf`. The older ngspice library
draws 2.8 % over the square root of `wc lc mf` and has no `mult`. Each ignores the other's
parameter without a word.

- First cut: `cdac` passed `m=N mult=N`, which is right for the combined library. A throwaway
  deck of 200 instances run outside signoff, on the older library, read 2.87 % on a 256-unit
  weight, and `cdac` was changed to `m=N mf=N`. That was the wrong library. Under signoff it
  made every weight N copies of one draw: the 256-unit weight read 0.42 %, the sigma of a
  single unit, 16 times the area law.
- Fix: every MIM line of `cdac` passes `m=N mult=N mf=N`, so each weight draws the mismatch of
  its whole area in either library. The bench `array_mismatch` reads 1000 copies of the array's
  MIM lines, as signoff netlists them, under signoff's header, and the project row
  `array_area_law` holds each weight's sigma to the library's area law within 0.8 to 1.2
  (0.950 to 1.035 at tt, two samples, `signoff sim signoff/becsar.toml array_mismatch
  --corner tt --samples 2`). The planted fault that drops `mult` fails it.
- The first version of that bench ran 160 copies of the whole cell with its drivers. The
  combined library gives every transistor instance its own model cards, so each run took
  9 GB. The bench now copies the MIM lines alone.
- The budget takes the combined library's unit sigma, 0.41 % for the 1 by 1 um unit. The
  older library's 2.87 % stays in the datasheet as a sensitivity of the model's SNDR.

## Real-number model against the transistors

The model's codes at the eight DC levels, with its noise off, are held to within 1 LSB of the
transistors' at the same corner. At tt (`make dc_codes`, runs of 2026-12-25):

| attempt | array bench | codes off | largest difference |
|---|---|---|---|
| 1 | steps of both sides at once from 1.2 V, pedestal with both sides at one level, 25 ns holds | every level nearer midscale | 2 LSB |
| 2 | the four largest weights stepped alone from mid-range | no change beyond 0.14 LSB of the MSB | 2 LSB |
| 3 | pedestal with the n side at 1.2 V less the p side's level | one level by 1 LSB less | 2 LSB |
| 4 | each side steps alone, with 175 ns holds as in a conversion | every level by 1 LSB toward midscale | 1 LSB |

A trace of the converter's top plates at -1.05 V showed the cause of the first three. When
one side steps, the other follows by about 0.14 % through the comparator's input pair, so
stepping both sides together read each step 0.28 % too large for a conversion, in which only
one side steps at a time. The array bench now steps each side alone and takes the other's fall
off. The same trace shows each decision leaving the higher top plate about 0.5 mV lower after
reset at 0.09 V, and about 0.1 mV at 0.02 V, which the model does not carry.

A pedestal measured at five levels and joined by straight lines put a -64 dBc third harmonic in
the model's spectrum at tt, which a straight-line fit removed (70 dB SFDR). The bench now
measures the pedestal at ten levels, which include the sides of the eight DC levels.

## Model SNDR with the kit's array mismatch

The first sign-off run with the model (working tree of commit 41eb7da, 2026-12-25) put the
worst of ten mismatch samples at 49.50 dB at tt, 50.31 dB at ss_cold and 49.05 dB at ff_hot,
against 55 dB. The sample with the smallest array mismatch reads 58.2, 58.6 and 55.7 dB. The
budget of the worst samples puts most of the loss in the DAC steps of the sample, about
2.3 mV rms, against 0.84 mV expected from the kit's 2.87 % unit sigma. Their largest weights sit
up to three sigma from binary.

We then scaled each sample's step errors in the model to the sigma of a larger unit, with
everything else as measured (`/tmp` script over the run's `model.params`, the same seeds):

| unit | unit sigma | worst at tt | worst at ff_hot | vref power at tt | sampler-only SNDR at ff_hot |
|---|---|---|---|---|---|
| 1 by 1 um, as built | 2.87 % | 49.50 dB | 49.05 dB | 5.9 uW | 81.4 dB |
| 2 by 2 um | 1.42 % | 54.55 dB | 53.68 dB | 20 uW | 71 dB |
| 2.5 by 2.5 um | 1.13 % | 55.78 dB | 54.80 dB | 30 uW | 67 dB |
| 3 by 3 um | 0.94 % | 56.54 dB | 55.47 dB | 42 uW | 64 dB |

The first row is measured (sine at tt, sampler at ff_hot). The power and sampler columns of the
larger units only scale those figures with the unit's capacitance, since the switch's tracking
distortion grows with the array it drives.

With no array mismatch at all, ff_hot reaches about 57.1 dB, because the comparator's noise at
the floor (0.78 mV at ff_hot) and the quantisation already take most of the 1.35 mV that 55 dB
allows. A unit large enough to leave margin at ff_hot needs a wider sampling switch as well,
and the comparator's noise at low common mode must come down. None of this is built in the
circuits yet.

That analysis was wrong at its root. The 2.87 % unit sigma is the older ngspice library's,
while signoff simulates the combined library, and there `cdac`'s `mf=N` left every weight at
one unit's draw (see "Array mismatch drawn at one unit's area"). With `mult=N` on every MIM line
and nothing else changed, ten samples at ff_hot read 56.62 to 57.38 dB
(`signoff sim signoff/becsar.toml model --corner ff_hot --samples 10`, commit 8299a3b), and
the `sndr` row is met there. The table above stays as the record of the scaled runs. The
datasheet gives the model's SNDR under the older library's law as a sensitivity.

## Logic flow

- Left to itself, the stock flow buffered the ports with delay cells, which footprint matching
  never upsized, so the `sample` edge stayed near 1 ns against the 0.3 ns limit in the
  constraints. `BUFFER_PORTS_ARGS` now names `sky130_fd_sc_hd__buf_8`, and no transition
  violation is left.
- The first slow corner was `ss_100C_1v60`, which gave 0.316 ns of setup slack where
  `ss_n40C_1v60` gave 0.153 ns on the same layout, because cold is slower at low supply in this
  library. The slow corner is now `ss_n40C_1v60`. These two came from `bash flow/run.sh` runs
  on the working tree before its first commit, and the last CI run (b04835a) gives +0.57 ns.

## Array bench of the model

- With its `.options` line dropped, the array bench ran at ngspice's default reltol of 1e-3,
  and the ramp's last crossing fell outside its window (`out of interval`). The bench now sets
  reltol=1e-4 with 1 ns steps.
- At that step a ramp's crossing 0.05 V from its end was still missed in 5 of 30 runs of the CI
  run of 81035c3, which the model bench failed on. The switch resistance is now read from
  0.1 to 1.1 V, 0.1 V inside both ends of each ramp, and the CI runs since gave every value.

## Comparator on the repaired benches, before the gm levers

Two benches were repaired before any circuit change. `pregain` now takes the difference of
the +1 mV and -1 mV decisions over the difference of their inputs, and prints the output
imbalance on its own. The 0.6 V offset searches now idle two cycles with `en` low, as the
converter does after sampling, where they idled one. The figures below are on the extracted
comparator of commit 8299a3b (`signoff sim signoff/becsar.toml decision|noise|offset --corner
C -j 2`, offset with its 30 samples).

| corner | pregain at 0.6 / 0.3 / 0.1 / 0 V | +1 mV alone at 0.6 V | -1 mV alone at 0.6 V | output imbalance | pair margin at 0.6 / 0.1 / 0 V | decision time | noise at 0 V | offset_shift_floor |
|---|---|---|---|---|---|---|---|---|
| tt | 1.84 / 2.09 / 2.14 / 2.00 | 2.17 | 1.51 | 0.34 to 0.38 mV | +0.455 / +0.002 / -0.080 V | 1.58 ns | 0.41 mV | 1.84 mV, 3 of 30 over |
| ss_cold | 2.74 / 3.46 / 3.61 / 3.41 | 3.16 | 2.33 | 0.42 to 0.55 mV | +0.474 / +0.004 / -0.078 V | 1.88 ns | 0.34 mV | 1.84 mV, 2 of 30 over |
| ff_hot | 1.28 / 1.41 / 1.40 / 1.27 | 1.50 | 1.06 | 0.22 to 0.24 mV | +0.394 / -0.053 / -0.131 V | 1.48 ns | 0.74 mV | 2.27 mV, 5 of 30 over |

- The pregain row is met at every corner from both polarities. The polarity read alone before
  was the larger one, and at ff_hot the other reads 1.03 to 1.19.
- With two idle cycles, the worst shift at tt and ss_cold moved from 1.80 to 1.84 mV, and ff_hot
  stayed at 2.27 mV. The floor noise at ff_hot (0.74 mV) and the shift are what the gm levers
  below must bring to 0.5 mV and 1.5 mV.

## Tail bias through a conversion

`bias_conversion` runs one conversion on the drawn comparator: two idle cycles with en low,
then ten decisions at 60 MHz at the residues and common modes of a 0.35 V input (0.6 V down to
38 mV). Each level is trimmed so that the held common mode is the conversion's to within
0.02 mV, and the deck prints what was held at each clk1 edge. Bias 100 ps before each clk1
edge, against its level for bit 9:

| version | bit 8 and bits 6 to 0 at tt | spread tt / ss_cold / ff_hot |
|---|---|---|
| 27 fF null to clk1b alone | +14.1 and +15.9 mV | 15.95 / 12.99 / 18.70 mV |
| with the 37 fF return to clk2, kept | within 0.32 mV | 0.32 / 1.31 / 0.19 mV |

With the return, bias ends up slightly below its level for bit 9 at ss_cold (high capacitors)
and slightly above it at tt and ff_hot.

Bias sat at its operating point through the idle cycles, so only bit 9 saw it. Trials with
ideal parts, run by ngspice on copies of the bench's extracted decks with one untrimmed pass
(held levels up to 25 mV low), told the causes apart before anything was drawn:

- A matched copy of the tail gate and xdelay1c, switched from vdd onto bias in the idle cycles,
  lifted bias for bit 9 by only 1 to 1.5 mV. The tail gate's own charge is a small part.
- With xbiasnull moved from clk1b to vdd, the spread fell to 4.3 / 3.1 / 5.1 mV, and every fF of
  null to clk1b added 0.25 to 0.55 mV. Most of the offset came from the null itself: it kicks bias
  down at the clk1 edge with the tail gate on it and up at the reset edge with bias alone.
- A 10 fF null to clk1 in its place gave 0.41 / 0.30 / 0.07 mV, but bias then stood 60 mV high
  at mid-integration and the window grew from 0.875 to 1.077 ns at tt. Rejected.
- A capacitor to clk2, an inverter of clk2b, rises after the window while the tail gate is still
  on bias and falls once it has let go, so it leaves the clk1 edge as it is. Ideal capacitors of
  34 and 38 fF gave 1.49 / 1.78 / 0.23 and 0.07 / 0.60 / 2.15 mV, and a 4.15 um MIM (37 fF)
  brackets the corners best. Mid-integration bias stays 4 to 5 mV above the quiet level, as
  before, and now the same for every decision.

Drawn, every row of `decision` is met at the three corners. Decision time is 1.54 / 1.83 /
1.44 ns, pregain 1.81 to 2.10 / 2.76 to 3.62 / 1.23 to 1.37, the pair margin at 0 V -0.086 /
-0.085 / -0.134 V, and the start-up 46.6 / 74.2 / 26.4 ns at tt / ss_cold / ff_hot. The
block's own window (`signoff run signoff/clk2_delay.toml`) fell from 0.89 / 1.12 / 0.80 to
0.85 / 1.07 / 0.76 ns, because bias no longer sits high in the running state and the chain's
tail copy carries a little more. Its start-up at ff_hot rose from 34.8 to 43.4 ns (1 mV band).
`noise` is unchanged (0.41 / 0.34 / 0.75 mV at the floor).

With bias the same at every decision, the 0.6 V search of `offset` and the searches after a
decision see one tail current. Over 30 samples (`signoff sim signoff/becsar.toml offset
--samples 30 -j 2`):

| corner | shift, before / after | shift to the floor, before / after |
|---|---|---|
| ff_hot | 1.29 / 0.94 mV | 2.27 / 1.64 mV (5 and 2 samples above 1.5 mV) |
| tt | 1.33 / 1.02 mV | 1.84 / 1.60 mV (1 sample above 1.5 mV) |
| ss_cold | 1.13 / 1.29 mV | 1.84 / 1.84 mV (3 samples above 1.5 mV) |

The figures before come from runs on commit 8299a3b with the same command (see "Comparator on
the repaired benches, before the gm levers"). The shift to the floor is still open.

## Constant-gm tail reference (open)

The pair's overdrive at ff_hot is 0.18 to 0.21 V drawn, against 0.09 to 0.13 V at ss_cold. A
beta-multiplier reference of the pair's own device was tried in place of the Vgs/R reference:
xbiasp1 (lvt PMOS 6/0.5) as the diode, a 24/0.5 copy with a res_high_po in its source, an lvt
NMOS 8/0.5 mirror, and the start-up moved onto the mirror's gate. None of it was drawn.

| attempt | change | figures |
|---|---|---|
| 1 | K = 4 with 19 um of res_high_po (6.2 kohm), sized for the present tail current at tt | see below |
| 2 | the same circuit at 2 to 6 kohm (ideal resistor), operating point only | pair current ff_hot / ss_cold 2.6 to 4.4, against 1.13 for the Vgs/R reference |

- Attempt 1 ran `decision` with `clk2_delay` from its schematic and the core and latch drawn
  (`signoff sim signoff/becsar.toml decision --corner C` on a copy whose `clk2_delay` has no
  `layout` key). The present reference ran the same way for comparison, because the schematic
  window is 0.2 ns shorter than the drawn one.

  | corner | decision time | pregain | pair margin at 0 V | start-up |
  |---|---|---|---|---|
  | tt | 1.36 ns (the same before) | 0.80 to 1.03 (the same before) | -0.022 V (the same before) | 143 ns, 361 mV off |
  | ss_cold | 1.96 ns (1.57 before) | from 1.34 (1.39 to 2.02 before) | +0.013 V (-0.026 V before) | copy never started, 693 mV off |
  | ff_hot | 1.15 ns (1.28 before) | 0.38 to 0.47 (0.52 to 0.64 before) | -0.079 V (-0.063 V before) | met |

- The tail current at tt was 47 to 54 uA, as before. A reference that holds gm must raise the
  current where mobility falls, so it moves the wrong way for this pair: at fixed gm the
  overdrive grows as 1/mu. The operating point of attempt 2 at 6 kohm gives a pair current of
  25.7 / 10.3 / 45.6 uA and an overdrive of 0.136 / 0.038 / 0.251 V at tt / ss_cold / ff_hot,
  against 23.4 / 21.3 / 24.1 uA and 0.127 / 0.088 / 0.171 V for the Vgs/R reference. Every
  resistor value leaves ff_hot with 2.6 to 4.4 times the current of ss_cold, and a retuned
  window moves every corner together. The pair's gm itself was not held either
  (263 / 163 / 313 uS), since the pair is near weak inversion at ss_cold.
- Stopped after these attempts, and the Vgs/R reference is kept. The lever that would act in the
  right direction is a bias whose current falls with mobility, one that holds the pair's
  overdrive rather than its gm. It was not tried. Noise and offset were not run on attempt 1,
  because it already missed the pregain and decision-time targets.

## Wider input pair at the same tail current (open)

At ff_hot the 12/0.5 pair ran at 0.17 to 0.20 V of overdrive and left saturation below 0.1 V, so
its gm/Id fell and the latch decided the last bits. We tried a 24/0.5 pair at the same tail
current, with the window's tail copy (xdelay1c) as the one device changed in `clk2_delay`. The
design targets were floor noise of at most 0.5 mV, a floor shift of at most 1.5 mV over 30
samples, pregain of at least 1.2 at every common mode and at most 1.7 ns of decision time at
ss_cold. Every figure is on the extracted comparator, from
`signoff sim signoff/becsar.toml BENCH --corner C -j 2` (offset with `--samples 30`), and is
given as tt / ss_cold / ff_hot. "Before" is the 12/0.5 pair as first drawn.

| attempt | pair, tail copy | decision time | pregain, lowest | pair margin at 0 V | noise at 0 V |
|---|---|---|---|---|---|
| before | 12/0.5, 3.4 um | 1.59 / 1.88 / 1.48 ns | 1.84 / 2.74 / 1.27 | -0.080 / -0.078 / -0.131 V | 0.74 mV at ff_hot |
| 11 | 24/0.5, 3.4 um | 1.61 / 1.91 / 1.50 ns | 1.53 / 2.42 / 1.17 | -0.037 / -0.039 / -0.084 V | 0.65 mV at ff_hot |
| 12 | 24/0.5, 2.6 um | 1.98 ns at ss_cold, 1.58 ns at ff_hot | 3.20 at ss_cold, 1.67 at ff_hot | -0.063 / -0.117 V at ss_cold / ff_hot | not run |
| 13 | 24/0.5, 3.2 um | 1.62 / 1.92 / 1.52 ns | 1.66 / 2.58 / 1.28 | -0.044 / -0.044 / -0.092 V | 0.34 / 0.28 / 0.63 mV |

- Attempt 11: at the same window the wider pair ran at 0.075 to 0.11 V of overdrive at ff_hot
  and kept 0.04 V more margin at the floor, but its drains and overlap load sp and sn, so the
  outputs rose 0.126 V by the clk2 edge at 0.6 V instead of 0.162 V. The pregain at 0.6 V fell
  to 1.17, below the row's 1.2.
- Attempt 12: a 2.6 um copy lengthened the window by 12 % at ff_hot and 8 % at ss_cold, which
  raised the pregain to 1.67 at ff_hot and put the decision time at 1.98 ns at ss_cold, 20 ps
  inside the limit.
- Attempt 13 brought the floor noise at ff_hot from 0.74 to 0.63 mV and the worst floor shift at
  ff_hot to 1.84 mV, with the lowest pregain unchanged. It missed the specification's offset
  shift between 0.6 and 0.1 V at tt and ss_cold, 1.60 and 1.91 mV on sample 10 against 1.5 mV
  (floor shift 1.72 and 2.03 mV), where the 12/0.5 pair in the drawing below gives 1.33 mV at
  ss_cold (floor 1.52 mV). The cause was not isolated, since `make breakdown` was not run on the
  wider pair. The wider pair also added about 2 % to Cp/Ctot
  (`sampler` with 40 fF per input, 5.60 / 4.36 / 7.31 % against 4.12 / 3.24 / 5.35 %), since the
  extracted comparator in reset loads each input with 26 to 33 fF against 15 to 17 fF (an AC
  deck under the run folder's header).
- We therefore returned to the 12/0.5 pair and the 3.4 um copy. The array benches keep 20 fF
  per input, above the 13 to 17 fF of the drawing below.
- The copy cannot set the decision time to 1.7 ns. At ss_cold the window goes as
  0.98 ns um / W + 0.86 ns over 2.6 to 3.4 um, because the copy's own drain loads delay1. 1.7 ns
  would need a copy about as wide as the tail, which would shorten the ff_hot window to about
  0.58 ns, where the pregain falls far below 1.2 (1.17 at 0.81 ns). Of the 0.58 to 0.68 ns after
  clk2b, 0.53 to 0.61 ns is regeneration from 2 to 3 mV, with both outputs near 0.9 V, where
  neither half of the latch has much gain. An lvt latch NMOS or three times its width moved the
  decision time by less than 10 ps (scratch copies of the extracted netlist of attempt 13, at
  ss_cold and 0.6 V).
- State: the floor noise (0.71 mV at ff_hot) and the decision time (1.90 ns at ss_cold) miss
  their design targets after three attempts. With the drawing below, and without the bias
  return, the floor shift meets 1.5 mV at tt and ff_hot and misses it at ss_cold by 0.02 mV.

## Symmetry of the drawn core (not kept)

This drawing was made and measured without the bias return of "Tail bias through a
conversion". With the return it missed the specification's offset shift at ss_cold (see the
next section), so the first drawing is kept. In the drawing below, the pair is one diffusion of 11 gates at 0.79 um: a dummy at each end, one on the axis and
four 3 um fingers a side in drain-sharing pairs, inp inp inn inn on the left and its mirror image
on the right. Each half ends on a tail source, so the end fingers share their sources with
dummies and see no diffusion end. The dummies are gated off by vdd, and the schematic carried
them, because LVS keeps a dummy whose terminals are not all on one net. The tail moved to a
fourth track across the pair, which the 3 um fingers leave room for, and everything above the
pair moved up 1 um. The right-hand latch PMOS, latch NMOS, reset and regeneration tail were
flipped copies of the left-hand ones about their gate centres, so the halves were mirror images.
Only the regeneration tail's cell is asymmetric (its gate contacts alternate sides), so the
others draw the same shapes as before, and the two output tracks of the cross-coupling still
differ. `signoff run signoff/cmp_core.toml` passes DRC, LVS and its row.

Figures of the comparator with this core, from the same commands as above:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision time, worst | 1.61 ns | 1.90 ns | 1.52 ns |
| pregain, lowest (at 0.6 V) | 1.64 | 2.42 | 1.22 |
| pregain at 0 V | 1.90 | 3.21 | 1.28 |
| pair margin at 0 V | -0.061 V | -0.058 V | -0.115 V |
| noise at 0 V | 0.38 mV | 0.30 mV | 0.71 mV |
| offset shift, worst of 30 | 0.98 mV | 1.33 mV | 1.05 mV |
| floor shift, worst of 30 | 1.48 mV | 1.52 mV | 1.45 mV |
| core's own offset at the input | 0.50 to 0.55 mV | 0.37 to 0.41 mV | 0.56 to 0.61 mV |

- Against the first drawing the pair margin at the floor improved by 0.02 V at every corner and
  the floor noise by 0.04 mV, but the lowest pregain at ff_hot fell from 1.27 to 1.22 and the
  decision time at ss_cold rose by 20 ps. The extracted wiring on the tail rose from 9.9 to
  10.2 fF.
- The floor shift at ff_hot fell to 1.45 mV, from 2.27 mV in the CI run of ae6b9e6, whose
  offset bench idled one cycle. The first drawing was not rerun on the current offset bench.
- The core's own offset is two to three times that of the first drawing (0.14 to 0.19 mV), and
  its cause is not found. sp carries 0.10 fF more coupling to the tail than sn, because its
  track on the right passes over the tail column on the axis and sn's track on the left stops
  short of it. Extending sn's track over its own axis column brings that to 0.04 fF but leaves
  the core's own offset within 0.03 mV of the figures above (`decision` at the three corners on
  a scratch copy), so the track is left as drawn. Other differences of the extraction against
  the first drawing are outp against outn to clk2b (0.024 fF, was 0.011 fF), sn against sp to
  vss (0.08 fF) and to the other input (0.05 fF).

## Mirrored core with the bias return (not kept)

The bias return and the mirrored core were each measured alone, so both went together before
the sign-off run. Figures on the extracted comparator (`signoff sim signoff/becsar.toml BENCH
--corner C`, offset with its 30 samples), tt / ss_cold / ff_hot:

| version | lowest pregain | decision time | noise at 0 V | offset shift | floor shift |
|---|---|---|---|---|---|
| first drawing with the return, 3.4 um copy, kept | 1.81 / 2.76 / 1.23 | 1.54 / 1.83 / 1.44 ns | 0.41 / 0.34 / 0.75 mV | 1.02 / 1.29 / 0.94 mV | 1.60 / 1.84 / 1.64 mV |
| mirrored core alone, 3.4 um copy | 1.64 / 2.42 / 1.22 | 1.61 / 1.90 / 1.52 ns | 0.38 / 0.30 / 0.71 mV | 0.98 / 1.33 / 1.05 mV | 1.48 / 1.52 / 1.45 mV |
| mirrored core with the return, 3.4 um copy | 1.63 / 2.46 / 1.18 | 1.57 / 1.84 / 1.48 ns | 0.38 / 0.31 / 0.72 mV | 1.45 at tt, 1.56 at ss_cold | 1.45 at tt, 1.91 at ss_cold |
| as above, 3.3 um copy | not run | not run | not run | 1.52 at ss_cold | 1.99 at ss_cold |
| as above, 3.2 um copy | 1.74 / 2.59 / 1.27 | 1.59 / 1.86 / 1.50 ns | 0.37 / 0.32 / 0.70 mV | 1.29 / 1.52 / 0.98 mV | 1.37 / 1.91 / 1.33 mV |

- With the return, the mirrored core's pregain at ff_hot fell to 1.18 at 0.6 V, below the row,
  because the return shortens the window by about 0.04 ns. A 3.2 um window copy restores 1.27.
- At ss_cold the mirrored core with the return missed the specification's offset shift on one
  sample (sample 5, 1.52 to 1.56 mV against 1.5 mV) with every copy tried, and its floor shift
  rose to 1.91 mV, where each part alone gave 1.29 and 1.33 mV of offset shift. The window is
  not the cause, since the three copies read within 0.04 mV. The interplay was not isolated.
- The first drawing with the return meets every row of `decision`, `noise`, `offset` and
  `bias_conversion` except the floor shift, so it is kept, and the mirrored drawing stays here
  as a record. The plan's description of mirrored latch halves does not hold for the drawn core,
  which keeps shifted copies (doc/design_review.rst, M3).
- The 3.4 um row comes from the merged tree of commit 9258452, except its offset at ss_cold,
  which, like the 3.3 um row, comes from a scratch tree of commit a66b197 with only the copy
  changed. The 3.2 um row is commit a66b197, and the first two rows are the figures of the
  sections above.


## Comparator design targets at the floor (open)

The comparator was given design targets beyond its rows, so that the model's SNDR reaches the
58 dB stretch row at every corner: floor noise of at most 0.5 mV, a floor shift of at most
1.5 mV, pregain of at least 1.2 from both polarities, and at most 1.7 ns of decision time at
ss_cold. Figures of the kept comparator from the CI run of commit 8388e67, tt / ss_cold / ff_hot:

| target | kept | best seen, and where | attempts |
|---|---|---|---|
| floor noise, at most 0.5 mV | 0.41 / 0.34 / 0.76 mV | 0.63 mV at ff_hot, 24/0.5 pair (attempt 13) | wider pair 11 to 13, constant-gm reference, mirrored core |
| floor shift, at most 1.5 mV | 1.60 / 1.84 / 1.64 mV | 1.48 / 1.52 / 1.45 mV, mirrored core without the bias return | attempts 8 to 13, constant-gm reference, mirrored core |
| pregain, at least 1.2 | 1.81 / 2.76 / 1.23 | met | |
| decision time at ss_cold, at most 1.7 ns | 1.83 ns | 1.83 ns, kept | window copies of 2.6 to 3.4 um, latch NMOS lvt or three times wider |
| model SNDR, at least 58 dB | 58.5 / 57.4 / 56.5 dB worst of ten | kept | as above |

Each lever is recorded in its own section above. The floor noise at ff_hot and the floor shift
both come from the pair leaving saturation at the floor (margin -0.134 V at ff_hot), and the
constant-gm reference moved the ff_hot overdrive the wrong way. A bias whose current falls with
mobility, holding the pair's overdrive, has not been tried. The model's worst sample at ff_hot
reads 1.5 dB under the 58 dB stretch row, and the datasheet's budget puts the comparator's
noise (0.72 mV) next to quantisation as its largest part.

## Clone path with capitals

A CI run from a fresh clone under `mktemp -d` (a path with capitals) failed every comparator
bench: `set root = $ROOT` stored the path in lower case, and `source $root/benches/cmp_trim.ngs`
found no file. Earlier clean-clone runs sat in lower-case paths, so they never showed it.
Quoting the value does not keep its case either. The decks now use `setcs root = $ROOT`, which
does.

## Decision time with slow devices hot at low supply

The sign-off corners pair slow devices with -40 C. With slow devices at 1.62 V and 105 C (the
passives of ss_cold) the decision time was 2.13 ns at 0.6 V and 0.1 V against 2.0 ns
(`signoff sim signoff/becsar.toml decision --corner ss_cold --at temp=105`, commit 74b3891).
No bench had run that crossing before.

- Cause: the tail current is lowest there (35 uA at 0.6 V), so the outputs rise only 0.10 V by
  the clk2 edge and the pregain falls to 1.32, against 2.76 at ss_cold. After clk2b both
  outputs sit near 1.0 V, where the 4/0.3 latch NMOS have little overdrive hot, and
  regeneration from about 2 mV took 0.84 ns to q against 0.63 ns at ss_cold.
- The lever was found on copies of the extracted deck at that crossing and 0.6 V, with the
  latch NMOS or the bleed edited in the netlist and everything else as drawn:

  | latch NMOS a side | bleed | decision time | pregain there | lowest pregain at ff_hot | floor shift, samples 14 and 18 of the ss_cold run |
  |---|---|---|---|---|---|
  | 4/0.3, as drawn | 0.5 um | 2.13 ns | 1.32 | 1.23 | 1.84 and 1.80 mV |
  | 8/0.3 | 0.5 um | 1.90 ns | 1.17 | not run | not run |
  | 12/0.3 | 0.5 um | 1.91 ns | 1.06 | not run | not run |
  | 4/0.15 | 0.5 um | 1.91 ns | 1.35 | not run | not run |
  | 6/0.3 | 1 um | 1.96 ns | 1.71 | 1.31 | not run |
  | 6/0.2 | 0.5 um | 1.86 ns | 1.26 | 1.18 | 1.95 and 1.91 mV |
  | 6/0.2 | 1 um | 1.85 ns | 1.75 | 1.35 | 1.99 and 2.03 mV |
  | 6/0.2, kept | 0.75 um | 1.86 ns | 1.55 | 1.27 | 1.95 and 1.99 mV |

- A wider NMOS adds gate load to both outputs and costs pregain, which ff_hot cannot spare. A
  shorter one at the old area (6/0.2) speeds regeneration at the same matching, and a 3 uA bleed
  in place of 2 uA wins the pregain back by shortening the time in which the tail node and the
  latch sources charge before the outputs move. The bleed also pushes the pair further into
  triode at the floor. With a 1 um bleed the floor shift of sample 18 rose to 2.03 mV, more than
  a tenth above the pending 1.84 mV, so that version was left out as a failed attempt. 4/0.15
  halves the NMOS area, and together with the regeneration tails of attempt 1 below it took the
  worst shift of the second draw at ss_cold from 1.80 to 2.27 mV.
- Drawn with the 6/0.2 NMOS and the 0.75 um bleed, the worst crossing is 1.87 ns, with slow
  devices at 1.62 V and 105 C and 0.1 V (`signoff sim signoff/becsar.toml decision noise
  bias_conversion`). Each latch NMOS has its left finger contacted below the row, because the
  kit's generator does so below 0.26 um, and a metal1 loop joins it to the gate strap.
- The floor shift reads two ways. On the same 30 samples as the pending figure (the old
  extraction with the two sizes edited), the worst floor shift at ss_cold goes from 1.84 to
  1.99 mV and its sigma from 0.81 to 0.88 mV, within a tenth. The drawing itself extracts its
  devices in another order, so the same seeds draw other samples, and on those it reads
  2.23 mV worst with a sigma of 0.96 mV (`signoff sim signoff/becsar.toml offset offset_redraw
  --corner ss_cold --samples 30`). We keep the change on the paired reading, and the pending
  list carries the drawn figure.

## Offset shift on a second draw (open)

The 30-sample offset run at ss_cold met the specification's offset shift with 1.29 mV, but
with the comparator instanced ahead of the fixture's devices each seed draws another sample,
and that draw gave 1.875 mV on sample 10 (`offset_redraw`). The shift at ss_cold spreads with a
sigma of 0.60 mV on the first draw and 0.82 mV on the second, so 1.5 mV lies about two sigma
out and a 30-sample run meets it or not depending on its draw.

- Attribution: on the ten worst samples of the second draw, each device group's mismatch was
  kept alone, with every other device at `mult=1e8`, which in the combined library scales
  only the mismatch draw. The regeneration tails gave 0.43 to 1.17 mV of shift, the latch PMOS
  up to 0.59 mV, the latch NMOS up to 0.43 mV, and the input pair, tail, bleed, reset,
  `clk2_delay`, `sr_latch` and the fixture each less than 0.13 mV. The regeneration tails lead,
  as `make breakdown` gives at ss_cold on the schematic (0.50 mV of a 0.63 mV sigma).
- The weight of every latch-side device falls as 1/pregain, and the pregain at ss_cold is 2.76
  at 0.6 V against 3.62 at 0.1 V, because the outputs rise 0.125 V by the clk2 edge at 0.6 V and
  0.178 V at 0.1 V.
- Attempts, each on copies of the extracted ss_cold decks of the second draw with sizes edited
  in the netlist:

  | attempt | change | worst shift at ss_cold, second draw | cause of the miss |
  |---|---|---|---|
  | 1 | regeneration tails 32/0.3 a side, four times the area | 1.80 mV (30 samples), sigma 0.82 mV | most likely the larger gates, which load clk2b (the window grew from 1.18 to 1.22 ns with slow devices hot), so a slower edge turns the smaller threshold spread into a similar skew in time |
  | 2 | tail, reference diode, window copy, bleed and the reference's other mirrors twice as wide, so the tail runs at a lower overdrive at the same currents | 1.87 mV (ten worst samples) | the pregain at 0.6 V rose only from 2.76 to 2.89, and at 0.1 V from 3.62 to 3.90 |
  | 3 | bleed 2 um (8 uA) and latch NMOS 8/0.3 | 1.64 mV (ten worst samples), sample 22 up from 1.25 to 1.48 mV | the bleed raises the pregain at both common modes, but the floor shift of sample 22 rose from 2.15 to 2.66 mV |

- Also run: the clk2b driver's NMOS at twice the width lowered the ten worst samples by about
  7 % (sample 10 to 1.72 mV). With both devices of that driver doubled, the larger input loads
  the chain and the window grows from 1.18 to 1.24 ns with slow devices hot, which costs more
  decision time than the stronger edge saves (2.17 ns against 2.13 ns).
- The drawing of the section above extracts its devices in another order, so the same seeds
  draw other samples. On them both draws meet 1.5 mV at every corner (1.29 mV worst at ss_cold
  on each), with a sigma of 0.58 and 0.63 mV at ss_cold against 0.60 and 0.82 mV before. The
  sigma is about what it was on the first draw, so a further draw of 30 samples still misses
  1.5 mV about one time in three.

### Threshold weights at ss_cold

Each device group's threshold was stepped by 5 mV through a DC source in series with its gates
on one side, in copies of the extracted nominal ss_cold deck of `offset` (mismatch off, from
`signoff sim signoff/becsar.toml offset --corner ss_cold` on commit a807896), and the offset was
read at 0.6 V, 0.1 V and the 0 V floor. A weight is the offset per volt of step. A
group's shift sigma is the change of its weight from 0.6 to 0.1 V, times the kit's threshold
sigma of one side, times the square root of two. The search resolves 0.039 mV, so each weight
carries about 0.008 either way.

| group | weight at 0.6 / 0.1 / 0 V | shift sigma |
|---|---|---|
| regeneration tails, 16/0.15 | 0.250 / 0.172 / 0.172 | 0.42 mV |
| latch PMOS, 32/0.35 | 0.211 / 0.281 / 0.391 | 0.32 mV |
| latch NMOS, 6/0.2 | 0.117 / 0.078 / 0.078 | 0.17 mV |
| the three together | | 0.555 mV, against 0.583 mV over the 30 samples |

- The regeneration tails' weight falls with the pregain, 2.78 at 0.6 V against 3.58 at 0.1 V.
  The latch PMOS weight rises at low common mode, where the pair nears triode and passes their
  threshold into its current split. The two move in opposite ways, so a change of the pregain's
  common-mode dependence lowers one and raises the other.
- Attempt 4, not kept: the tail current at ss_cold is 48 uA at 0.1 V and 38 uA at 0.6 V, where
  the tail has 0.24 V instead of 0.63 V across it. The tail, its mirror diode, xbiasp2, xsensep,
  the window copy and the bleed went to L = 1 um at twice the width, with the bias kick
  capacitors scaled until bias stayed within 11 mV of idle. The pregain ratio between 0.6 and
  0.1 V rose from 0.78 to 0.87, but on the same 30 samples the worst shift at ss_cold went from
  1.29 to 1.37 mV (sigma 0.583 to 0.573 mV). The same weight steps on that copy give the
  tails 0.156 / 0.117 and the latch PMOS 0.164 / 0.273 at 0.6 / 0.1 V: the latch PMOS weight at
  0.6 V fell with the higher pregain, so its share rose from 0.32 to 0.50 mV while the tails'
  fell from 0.42 to 0.21 mV. Four times the gate area on the tail gate also
  slowed the tail's turn-on, and the decision time rose to 1.99 ns at ss_cold and 2.36 ns with
  ss devices at 1.62 V and 105 C.

### Attempt 5: larger regeneration tails (not kept)

The tails' weight barely moves with their size, so their share of the shift falls as one over
the square root of their gate area, as long as the clk2b edge keeps its speed. Variants on
copies of the extracted decks, with the same draws; the shift sigma sums the three groups with
each variant's own threshold sigma, and the decision times are at ss_cold and with ss devices
at 1.62 V and 105 C:

| variant | tails' weight at 0.6 / 0.1 V | shift sigma | decision time |
|---|---|---|---|
| 16/0.15 tails, 4/0.15 clk2b driver NMOS and PMOS (kept) | 0.250 / 0.172 | 0.55 mV | 1.80 / 1.87 ns |
| driver NMOS and PMOS at 8 um, 16/0.15 tails | 0.219 / 0.141 | 0.56 mV | 1.87 / 1.92 ns |
| 32/0.15 tails, 4 um driver | 0.344 / 0.219 | 0.52 mV | 1.79 / 1.87 ns |
| 16/0.3 tails, 8 um driver | 0.297 / 0.172 | 0.66 mV | 1.97 / 2.02 ns |
| 32/0.15 tails, 8 um driver NMOS and PMOS | 0.273 / 0.180 | 0.42 mV | 1.85 / 1.91 ns |
| 48/0.15 tails, 12 um driver NMOS and PMOS | 0.297 / 0.188 | 0.41 mV | 1.93 / 1.97 ns |
| 32/0.15 tails, 8 um driver NMOS, 4 um PMOS (drawn) | 0.289 / 0.188 | 0.44 mV | 1.80 / 1.87 ns |

- The driver alone sharpens the edge and lowers both weights, but not their difference. Larger
  tails alone load a slower edge, and their weight rises by about half.
- On the edited copies the drawn variant moved every decision time at the 36 decision points
  by at most 0.02 ns. Drawn (commit ffc3c37), the extraction kept the device order, so the
  seeds drew the same samples. In its CI run on a clean clone the worst crossing read 1.87 ns,
  as before, offset_shift read 0.90 / 0.98 / 0.90 mV and
  offset_shift_redraw 0.94 / 1.06 / 1.09 mV at tt / ss_cold / ff_hot, with a shift sigma of
  0.45 and 0.48 mV at ss_cold on the two draws (0.58 and 0.63 mV before), and the floor shift
  1.52 / 1.84 / 1.60 mV.
- It failed two rows that held before, both at ff_hot: `input_noise_low_cm` read 0.907 mV at the
  0 V floor against 0.8 mV, and the model's `sndr` 54.55 dB on sample 5 against 55 dB (0.754 mV
  and 56.5 dB worst in the CI run of commit 2160cd0). The noise bench freezes the core at the
  output level that the transient reaches at the clk2b crossing. The larger tails start to pull
  sp and sn up earlier in the clk2b edge, so that level at ff_hot and 0 V rose to 0.274 V,
  against 0.222 V on the same deck with the tails and driver edited back, and the pair sat
  deeper in triode. On copies of that run's extracted noise deck, 24/0.15 tails gave 0.80 to
  0.81 mV, and drivers of 12 to 24 um lengthened the window through the load on the chain and
  gave 0.88 to 0.99 mV. The design went back to 16/0.15 tails and the 4 um driver.
- State: the row is met on both draws at every corner, and the sigma is 0.58 / 0.63 mV at
  ss_cold. Attempt 4 shows that a pregain at 0.6 V closer to that at 0.1 V does not lower the
  sigma by itself, because the latch PMOS weight then moves the other way. A lever on the
  regeneration tails has to keep their pull off sp and sn until the clk2b crossing, for
  example a sharper clk2b edge from a retuned chain, or a later turn-on, and neither was
  tried.
