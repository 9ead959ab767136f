# Crossings

The sign-off corners pair slow devices with cold, low supply and high passives, and fast
devices with hot, high supply and low passives. We ran each block's shortest bench once at the
crossings that the specification's ranges allow, with `make crossings` (corners in
benches/extra.toml), with `sr_latch`, `cmp_core` and `clk2_delay` extracted and the other
blocks on the schematic. The sampler, array and latch figures come from that run of 2026-12-25,
and the comparator's from the runs named in its sections.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_cap_low | ss | 1.62 V | -40 C | low |
| ff_hot_cap_high | ff | 1.98 V | 105 C | high |
| ff_hot_low_supply | ff | 1.62 V | 105 C | low |
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |

## Sampling switch and array (`sampler`)

| crossing | SNDR | largest Ron | Cp/Ctot | full scale | droop | junction bias | stress | 5 V stress |
|---|---|---|---|---|---|---|---|---|
| ss_cold_cap_low | 79.5 dB | 30 ohm | 5.64 % | 2.416 Vpp | 0.0001 LSB | 266 mV | 1.572 V | 2.88 V |
| ff_hot_cap_high | 84.4 dB | 35 ohm | 3.06 % | 2.449 Vpp | 0.064 LSB | 273 mV | 1.910 V | 3.16 V |
| ff_hot_low_supply | 83.2 dB | 44 ohm | 5.34 % | 2.413 Vpp | 0.089 LSB | 227 mV | 1.542 V | 2.82 V |
| ss_cold_high_supply | 77.0 dB | 23 ohm | 3.24 % | 2.449 Vpp | 0.0000 LSB | 244 mV | 1.941 V | 3.21 V |

The sampler rows were run again (`signoff sim benches/extra.toml sampler`) after the switch
moved to the kit's 5 V devices. Every sampler row holds at the crossings, `switch_stress` and
`switch_stress_5v` included.

## Capacitor array (`cdac_step`)

| crossing | total capacitance | slowest step to 0.5 LSB |
|---|---|---|
| ss_cold_cap_low | 1.026 pF | 2.87 ns |
| ff_hot_cap_high | 1.782 pF | 3.69 ns |
| ff_hot_low_supply | 1.026 pF | 2.37 ns |
| ss_cold_high_supply | 1.782 pF | 4.53 ns |

Every step settles well inside the 8.3 ns window.

## SR latch (`latch`, extracted)

| crossing | slower of set and reset | q from its rail, unresolved |
|---|---|---|
| ss_cold_cap_low | 0.322 ns | 83 uV |
| ff_hot_cap_high | 0.126 ns | 60 uV |
| ff_hot_low_supply | 0.212 ns | 80 uV |
| ss_cold_high_supply | 0.176 ns | 53 uV |

## Comparator decision time at every crossing

The row `decision_time_crossings` runs `decision` at 1.62 and 1.98 V and -40 and 105 C with each
sign-off corner's devices and passives, at 0.6 V and 0.1 V. The comparator meets its
decision-time row at every crossing. The slowest is the crossing that the row added, slow
devices at 1.62 V and 105 C, where the tail current is lowest. Slower of the two common modes,
from the CI run of commit 2160cd0:

| devices and passives | 1.62 V, -40 C | 1.98 V, -40 C | 1.62 V, 105 C | 1.98 V, 105 C |
|---|---|---|---|---|
| tt, nominal | 1.54 ns | 1.14 ns | 1.63 ns | 1.38 ns |
| ss, high | 1.80 ns | 1.30 ns | 1.87 ns | 1.52 ns |
| ff, low | 1.33 ns | 1.03 ns | 1.46 ns | 1.26 ns |

Before the latch NMOS and the bleed were resized, slow devices at 1.62 V and 105 C gave 2.13 ns
(doc/failures.md, "Decision time with slow devices hot at low supply").

## Comparator at the four crossings (`decision`, at 0.6 V, 0.1 V and 15 mV)

| crossing | decision time | lowest pregain | pair margin, worst | t_int | start-up | start-up node |
|---|---|---|---|---|---|---|
| ss_cold_cap_low | 1.68 ns | 2.78 | -0.104 V | 0.987 ns | 65 ns | 0.000 V |
| ff_hot_cap_high | 1.39 ns | 1.37 | -0.118 V | 0.894 ns | 27 ns | 0.002 V |
| ff_hot_low_supply | 1.48 ns | 1.12 | -0.113 V | 0.854 ns | 50 ns | 0.000 V |
| ss_cold_high_supply | 1.31 ns | 2.98 | -0.081 V | 0.862 ns | 47 ns | 0.000 V |

These come from `make crossings` on commit 2160cd0 (2026-12-27). The comparator works at every
crossing and meets its decision-time and pair-margin rows. The pregain misses the project's
1.2 row at ff with 1.62 V and 105 C, 1.12 at 0.6 V. The row binds at the sign-off corners
alone, and the miss stands in the pending list. Its cause was not analysed. It read 1.05
there before the latch NMOS and the bleed were resized, and 1.26 in the earlier crossing run of
2026-12-25, before the bias return of the review's M4 shortened the window.

## Comparator offset shift at every crossing (`offset`, ten seeds)

`make crossings` also runs the offset bench at 1.62 and 1.98 V and -40 and 105 C with each
sign-off corner's devices and passives, with the first ten of the 30 seeds, on commit 2160cd0
(2026-12-27). Worst shift of the ten samples between 0.6 V and 0.1 V, then to the floor:

| devices and passives | 1.62 V, -40 C | 1.98 V, -40 C | 1.62 V, 105 C | 1.98 V, 105 C |
|---|---|---|---|---|
| tt, nominal | 1.02 / 1.37 mV | 0.86 / 1.13 mV | 0.82 / 1.09 mV | 0.63 / 1.13 mV |
| ss, high | 1.13 / 1.56 mV | 0.90 / 1.25 mV | 0.86 / 1.21 mV | 0.66 / 1.02 mV |
| ff, low | 0.98 / 1.29 mV | 0.86 / 1.05 mV | 0.74 / 1.45 mV | 0.59 / 1.64 mV |

The specification's offset shift is met on these samples at every crossing, and the shift is
largest at 1.62 V and -40 C. Ten samples cannot show the worst of 30, and the 30-sample draws
run at the sign-off corners alone. The floor shift misses 1.5 mV at two crossings, as it does at
the sign-off corners (pending list). The known-answer check reads 1.99 to 2.03 mV at every
crossing.
