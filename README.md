# becsar

becsar is a 10-bit, 5 MS/s fully differential SAR ADC on SKY130 for the diagnostic-monitor
channel of an optical transceiver. It samples on the top plates of two binary MIM arrays,
switches them monotonically, and decides each bit with a single-stage dynamic comparator that
injects its input current into the latch, with a delayed clk2 that speeds regeneration. Full
scale is 2.4 Vpp differential around 0.6 V, from a 1.2 V reference and a 60 MHz clock, twelve
clock cycles a conversion.

```
 vinp --[sample_switch]--+-- topp --[cdac p]<-- dacp[8:0]
                         |
                         |     +------------- comparator --------------+
                         +---->| cmp_core --> sr_latch --> q           |--> sar_logic --> data[9:0], valid
                         +---->|   ^ clk1b, clk2b                      |       |
                         |     |   clk2_delay <-- clk, en              |       +--> sample, en, dacp, dacn
                         |     +---------------------------------------+
 vinn --[sample_switch]--+-- topn --[cdac n]<-- dacn[8:0]
```

## Results

Every figure below comes from the CI sign-off run (`signoff run signoff/becsar.toml`) of
2026-12-25, on the schematic netlists with junction areas and estimated wire loads. No block
is drawn yet, so no figure is extracted.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| decision time, vcm 0.1 and 0.6 V | 2.0 ns | 1.04 | 1.41 | 0.91 | met |
| offset shift, worst of 30 samples | 1.5 mV | 1.78 | 2.98 | 3.59 | open |
| input noise, vcm 0.1 and 0.6 V, .noise estimate | 0.8 mV rms | 0.60 | 0.55 | 0.85 | open |
| codes at eight DC levels against the endpoint fit | 2 LSB | 0.00 | 0.71 | 0.57 | met |
| SNDR, transistors, 2.42 MHz at -1 dBFS | 55 dB | 61.2 | | | met |
| SFDR, same record | | 70.1 | | | |
| power from vdd and vref at 5 MS/s | 0.4 mW | 0.076 | | | met |
| SNDR, model | 55 dB | | | | not built |

Rows of our own, on the same run:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| sampler-only SNDR | 64 dB | 83.9 | 88.4 | 73.9 | met |
| Cp/Ctot | 8 % | 4.1 | 3.2 | 5.3 | met |
| full scale, sampler bench | | 2.43 Vpp | 2.45 Vpp | 2.42 Vpp | |
| codes at +-1.15 V that clip | 0 | 0 | 0 | 0 | met |
| hold droop | 0.25 LSB | 0.0003 | 0.00004 | 0.075 | met |
| body junction forward bias | 300 mV | 122 | 155 | 145 | met |
| switch device stress | 1.98 V | 2.02 | 2.06 | 2.06 | open |
| decision time, vcm 0.3 V and 15 mV floor | 2.0 ns | 1.05 | 1.40 | 0.91 | met |
| noise, vcm 0.3 V and 15 mV floor | 0.8 mV rms | 0.69 | 0.51 | 0.97 | open |
| offset shift to the floor, worst of 30 | 1.5 mV | 2.76 | 3.47 | 5.79 | open |

Open rows stand in `signoff/pending` with their reasons, and `doc/failures.md` keeps the
attempts made on them.

## Running it

The main job converts the eight DC levels, and two near full scale, with the whole converter
on transistors at tt:

    make dc_codes

The tests of the project's own measurements and logic:

    make test

`make build` compiles the conversion logic for d_cosim. `make NAME CORNER=ss_cold` runs one
bench at one corner, and `make signoff` runs the whole sign-off.

## CI time

The CI run of 2026-12-25 on an 8-core machine took 403 s from a clean clone, of which the
sign-off run took 393 s. Its bench runs add up to 20.7 CPU minutes, as printed by
`benches/run_times.py` at the end of CI (each ngspice run is single-threaded, so its wall time
stands for its CPU time):

| bench | runs | CPU minutes |
|---|---|---|
| offset | 93 | 9.2 |
| sine | 1 | 5.4 |
| sampler | 3 | 3.2 |
| dc_codes | 3 | 2.4 |
| decision | 12 | 0.4 |
| noise | 12 | 0.1 |
| total | 124 | 20.7 |

A sign-off run held to two cores with `taskset -c 0,1` took 654 s. It ran the same day on the
commit before `dc_codes` gained its two conversions near full scale, which add about 0.2 CPU
minutes. This is the case of a 2-core CI machine, which must finish within 120 minutes.

## Tools

The project needs the `signoff` command on PATH. It runs every bench at the three corners,
with the mismatch samples, and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in `signoff/pending`, which CI prints.

It also needs ngspice 45 with XSPICE, Verilator, GNU make and the SKY130 PDK under `PDK_ROOT`.
CI installs scipy, pytest and matplotlib from the package registry.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf subcircuits and the wrappers `comparator` and `adc_core` |
| `rtl/` | `sar_logic` and its d_cosim wrapper |
| `benches/` | ngspice decks and their post scripts |
| `becsar/` | spectrum, linearity and log readers in Python |
| `tests/` | pytest tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design-failure notes |
