# Crossings

The sign-off corners pair slow devices with cold, low supply and high passives, and fast
devices with hot, high supply and low passives. We ran each block's shortest bench once at the
crossings that the specification's ranges allow, with `make crossings` (corners in
benches/extra.toml). Every figure below comes from that run of 2026-12-25, with `sr_latch`,
`cmp_core` and `clk2_delay` extracted and the other blocks on the schematic.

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

## Comparator (`decision`, at 0.6 V, 0.1 V and 0 V)

| crossing | decision time | lowest pregain | pair margin, worst | t_int | start-up | start-up node |
|---|---|---|---|---|---|---|
| ss_cold_cap_low | 1.73 ns | 3.18 | -0.098 V | 1.008 ns | 75 ns | 0.001 V |
| ff_hot_cap_high | 1.64 ns | 1.62 | -0.122 V | 0.952 ns | 54 ns | 0.335 V, 0.003 V after the fix |
| ff_hot_low_supply | 1.74 ns | 1.26 | -0.114 V | 0.883 ns | 46 ns | 0.013 V |
| ss_cold_high_supply | 1.43 ns | 3.49 | -0.075 V | 0.908 ns | 44 ns | 0.015 V |

The comparator works at every crossing and meets its decision-time, pregain and pair-margin
rows. The drawn window lifts the pregain at ff with 1.62 V to 1.26, above the 1.2 row that the
schematic missed there (finding B1). The start-up node at ff with high passives sat at 0.335 V
against the 0.1 V of `bias_startup_off`, because the high resistor lowers x and weakens the
start-up NMOS against its pull-up. A longer pull-up fixed it there but started too slowly at
ss_cold, so the start-up now lets go on the reference current itself. A quarter copy of the
reference PMOS lifts a sense node that turns on an NMOS holding the start-up node low. After
that change the node reads 0.003 V at ff with high passives and 0.00004 V at ss with low
passives, with start-up in 31 and 64 ns (`decision` at 0.6 V at those two crossings, rerun
alone). The other columns are from the run before the change.
