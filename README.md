# becsar

becsar is a 10-bit, 5 MS/s fully differential SAR ADC on SKY130 for the diagnostic-monitor
channel of an optical transceiver. It samples on the top plates of two binary MIM arrays,
switches them monotonically, and decides each bit with a single-stage dynamic comparator that
injects its input current into the latch, with a delayed clk2 that speeds regeneration. Full
scale is 2.4 Vpp differential around 0.6 V, from a 1.2 V reference and a 60 MHz clock, twelve
clock cycles a conversion.

The comparator's tail sits on a Vgs/R current reference while it integrates, and the clk2
delay chain is charged by a copy of the tail, so the integration window follows the current
and the pre-gain holds across corners. The comparator core, its SR latch and the clk2 delay
generator are drawn in Magic and simulated from their extraction. The sampling switch is a
bootstrapped NMOS, and the switch and the capacitor arrays are still schematics.

```
 vinp --[sample_switch]--+-- topp --[cdac p]<-- dacp[8:0]
                         |
                         |     +------------- comparator --------------+
                         +---->| cmp_core --> sr_latch --> q           |--> sar_logic --> data[9:0], valid
                         +---->|   ^ clk1b, clk2b, tailgate, bias      |       |
                         |     |   clk2_delay <-- clk, en              |       +--> sample, en, dacp, dacn
                         |     +---------------------------------------+
 vinn --[sample_switch]--+-- topn --[cdac n]<-- dacn[8:0]
```

## Results

Every figure below comes from the CI run of 2026-12-25 on commit ae6b9e6, from a clean clone on
an 8-core machine (`signoff run signoff/becsar.toml`). In the netlist column, extracted means
that `cmp_core`, `clk2_delay` and `sr_latch` come from their layout extraction, and mixed means
that those three are extracted while the sampling switches and the arrays are schematics with
junction areas and estimated wire loads.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| decision time, vcm 0.1 and 0.6 V | 2.0 ns | 1.58 | 1.88 | 1.47 | extracted | met |
| offset shift 0.6 to 0.1 V, worst of 30 samples | 1.5 mV | 1.29 | 1.13 | 1.25 | extracted | met |
| input noise, vcm 0.1 and 0.6 V, .noise estimate | 0.8 mV rms | 0.31 | 0.23 | 0.57 | extracted | met |
| codes at eight DC levels against the endpoint fit | 2 LSB | 0.43 | 0.57 | 0.57 | mixed | met |
| SNDR, transistors, 2.42 MHz at -1 dBFS | 55 dB | 60.1 | | | mixed | met |
| SFDR, same 64-sample record | | 69.5 dB | | | mixed | |
| power from vdd and vref at 5 MS/s | 0.4 mW | 0.174 | | | mixed | met |
| decision time, stretch | 1.0 ns | 1.58 | 1.88 | 1.47 | extracted | missed |
| SNDR, model | 55 dB | | | | | not built |

The 64-sample transistor sine is a short check at the quantisation limit. Rows of our own, on
the same run:

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| decision time, vcm 0.3 V and 0 V floor | 2.0 ns | 1.59 | 1.88 | 1.49 | extracted | met |
| noise, vcm 0.3 V and 0 V floor | 0.8 mV rms | 0.41 | 0.34 | 0.74 | extracted | met |
| offset shift 0.6 V to the floor, worst of 30 | 1.5 mV | 1.80 | 1.80 | 2.27 | extracted | open |
| pregain, lowest of four common modes | at least 1.2 | 2.17 | 3.16 | 1.50 | extracted | met |
| pair Vsd - Vdsat, lowest of four common modes | at least -0.2 V | -0.08 | -0.08 | -0.13 | extracted | met |
| held common mode against the row's | 2 mV | 0.12 | 0.05 | 0.19 | extracted | met |
| unresolved q from its rail | 0.16 V | 0.000 | 0.000 | 0.000 | extracted | met |
| tail bias start-up from a supply ramp | 100 ns | 47 | 73 | 26 | extracted | met |
| start-up node of the running reference | 0.1 V | 0.0005 | 0.0001 | 0.0013 | extracted | met |
| sampler-only SNDR | 64 dB | 95.7 | 85.9 | 81.4 | schematic | met |
| Cp/Ctot | 8 % | 4.12 | 3.24 | 5.35 | schematic | met |
| full scale, sampler bench | | 2.43 Vpp | 2.45 Vpp | 2.41 Vpp | schematic | |
| codes at +-1.15 V that clip | 0 | 0 | 0 | 0 | mixed | met |
| hold droop | 0.25 LSB | 0.0004 | 0.000001 | 0.097 | schematic | met |
| junction forward bias, switch and array | 300 mV | 216 | 236 | 276 | schematic | met |
| switch device stress | 1.98 V | 1.86 | 1.87 | 2.03 | schematic | open |

Open rows stand in `signoff/pending` with their reasons, and `doc/failures.md` keeps the
attempts made on them. The crossings of the specification's ranges are in `doc/crossings.md`.

## Drawn blocks

Each drawn block has its own configuration of kind analog, which requires zero DRC errors in
the kit's KLayout deck and in Magic's full rules, an LVS match, and its own row on its
extraction at the three corners (`signoff run signoff/NAME.toml`, same CI run).

| block | area | row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| `sr_latch` | 67 um2 | set or reset to q | 0.19 ns | 0.32 ns | 0.13 ns | 0.5 ns |
| `cmp_core` | 442 um2 | clk1b edge to outputs split by vdd/2 | 1.21 ns | 1.42 ns | 1.19 ns | 1.5 ns |
| `clk2_delay` | 1456 um2 | integration window | 0.89 ns | 1.12 ns | 0.80 ns | 0.6 to 1.25 ns |

`cmp_core` carries a planted fault (its input pair drawn with one finger short), which LVS
catches, and `signoff/becsar.toml` a second (the clk2 chain's first stage drawn as a plain
inverter), which fails the pregain row. Pictures of the layouts are in `doc/`.

## Running it

The main job converts the eight DC levels, and two near full scale, with the whole converter
on transistors at tt:

    make dc_codes

The tests of the project's own measurements and logic:

    make test

`make build` compiles the conversion logic for d_cosim and draws the three layouts into
build/gds with Magic. `make NAME CORNER=ss_cold` runs one bench at one corner, and
`make signoff` runs the whole sign-off. Outside CI, `make breakdown` steps one comparator
device's threshold at a time and prints its weight on the offset shift, `make crossings` runs
each block's shortest bench at the crossings of the specification's ranges, and
`make layout-png` redraws the layout pictures in doc/.

## CI time

The CI run of 2026-12-25 on commit 4c01bdf took 1270 s on an 8-core machine from a clean clone.
The converter's sign-off took 1216 s of it and the three drawn blocks 40 s. Its bench runs add
up to 95 CPU minutes, as printed by `benches/run_times.py` at the end of CI (each ngspice run
is single-threaded, so its wall time stands for its CPU time), and the planted fault reruns the
decision bench for about 7 more. Its figures are those of the results above, which come from
the run of commit ae6b9e6 with the same circuits and benches.

| bench | runs | CPU minutes |
|---|---|---|
| offset | 96 | 66.9 |
| sine | 1 | 10.7 |
| decision | 12 | 7.0 |
| dc_codes | 3 | 5.1 |
| sampler | 3 | 4.0 |
| noise | 12 | 1.0 |
| total | 127 | 94.6 |

Extraction splits every finger of the drawn blocks into its own device, which makes each
comparator run about three times slower than on the schematic. On a 2-core machine the run is
estimated at 55 to 65 minutes from these CPU minutes, inside the 120 minutes that CI allows,
but it was not timed there.

## Tools

The project needs the `signoff` command on PATH. It runs every bench at the three corners,
with the mismatch samples, and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in `signoff/pending`, which CI prints.

It also needs ngspice 45 with XSPICE, Verilator, GNU make, Magic and Netgen for the layouts,
and the SKY130 PDK under `PDK_ROOT`. The layout pictures use the klayout module of
`$PYTHON_EXE`. CI installs scipy, pytest and matplotlib from the package registry.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf subcircuits and the wrappers `comparator` and `adc_core` |
| `rtl/` | `sar_logic` and its d_cosim wrapper |
| `benches/` | ngspice decks, their control scripts and post scripts |
| `layout/` | Magic scripts of the drawn blocks, their shared helpers and the picture script |
| `becsar/` | spectrum, linearity and log readers in Python |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design-failure notes, crossings and layout pictures |
