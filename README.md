# becsar

becsar is a 10-bit, 5 MS/s fully differential SAR ADC on SKY130 for the diagnostic-monitor
channel of an optical transceiver. It samples on the top plates of two binary MIM arrays,
switches them monotonically, and decides each bit with a single-stage dynamic comparator that
injects its input current into the latch, with a delayed clk2 that speeds regeneration. Full
scale is 2.4 Vpp differential around 0.6 V, from a 1.2 V reference and a 60 MHz clock, twelve
clock cycles a conversion.

The comparator's tail sits on a Vgs/R current reference while it integrates, and the clk2
delay chain is charged by a copy of the tail, so the integration window follows the current
and the pre-gain holds across corners. A capacitor driven from clk2 returns the charge that
each cycle kicks into the reference, so every decision of a conversion sees the same bias. The
comparator core, its SR latch and the clk2 delay generator are drawn in Magic and simulated
from their extraction. The sampling switch is a bootstrapped NMOS whose boost devices are the
kit's 5 V devices, and the switch and the capacitor arrays are still schematics. A
real-number model in SystemVerilog, around the same conversion logic, takes its parameters
from block simulations at each corner and mismatch sample and carries the long records.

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

The table holds every row of the specification and every row of our own, with the worst
figure at each corner. In the source column, extracted means that `cmp_core`, `clk2_delay` and
`sr_latch` come from their layout extraction, mixed means the whole converter on transistors
with those three extracted and the sampling switches and arrays as schematics, and model means
the real-number model with parameters from block simulations at the same corner and mismatch
sample. `doc/datasheet.md` carries the same table with the converter's offset, gain, power,
dynamic figures and error budget at each corner.

<!-- BEGIN rows: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| decision_time | at most 2.0 ns | 1.36 | 1.8 | 1.26 | extracted | met |
| offset_shift | at most 1.5 mV | 1.09 | 1.29 | 1.02 | extracted | met |
| input_noise | at most 0.8 mV rms | 0.321 | 0.24 | 0.573 | extracted, .noise estimate | met |
| dc_codes | at most 2.0 LSB | 0.857 | 0.429 | 0 | mixed | met |
| sine_tt | at least 55 dB | 60.1 |  |  | mixed | met |
| power | at most 0.4 mW | 0.186 |  |  | mixed | met |
| sndr | at least 55 dB | 58.7 | 58 | 56.5 | model | met |
| model_agreement | at most 1.0 LSB | 1 | 1 | 1 | model against mixed | met |
| logic_bench | at most 0 | 0 |  |  | RTL | met |
| logic_reset | at most 0 | 0 |  |  | RTL | met |
| flow_violations | at most 0 | 0 |  |  | routed layout | met |
| flow_setup_slow | at least 0 ns | 0.571 |  |  | routed layout | met |
| flow_hold_slow | at least 0 ns | 0.342 |  |  | routed layout | met |
| flow_setup_fast | at least 0 ns | 2.36 |  |  | routed layout | met |
| flow_hold_fast | at least 0 ns | 0.2 |  |  | routed layout | met |
| sampler_sndr | at least 64 dB | 81.3 | 82 | 76 | schematic | met |
| top_plate_parasitic | at most 8 % | 4.12 | 3.23 | 5.35 | schematic | met |
| hold_droop | at most 0.25 LSB | 4.93e-04 | 1.41e-05 | 0.109 | schematic | met |
| junction_forward_bias | at most 300 mV | 241.1 | 265.0 | 275.5 | schematic | met |
| decision_time_low_cm | at most 2.0 ns | 1.37 | 1.8 | 1.27 | extracted | met |
| decision_time_crossings | at most 2.0 ns | 1.63 | 1.87 | 1.46 | extracted | met |
| input_noise_low_cm | at most 0.8 mV rms | 0.427 | 0.365 | 0.754 | extracted, .noise estimate | met |
| offset_shift_floor | at most 1.5 mV | 1.84 | 2.23 | 1.84 | extracted | missed |
| offset_shift_redraw | at most 1.5 mV | 1.25 | 1.29 | 1.29 | extracted | met |
| offset_known_answer | 1.95 to 2.05 mV | 1.99 | 1.99 | 1.99 | extracted | met |
| unresolved_q_at_rail | at most 0.16 V | 2.22e-16 | 0 | 2.22e-16 | extracted | met |
| switch_stress | at most 1.98 V | 1.74 | 1.6 | 1.87 | schematic | met |
| switch_stress_5v | at most 5.0 V | 3.02 | 2.91 | 3.12 | schematic | met |
| no_clipping_near_full_scale | at most 0 | 0 | 0 | 0 | mixed | met |
| array_area_law | 0.8 to 1.2 | 1.03 |  |  | array_mismatch | met |
| held_common_mode | at most 2 mV | 0.0134 | 0.0102 | 0.0178 | extracted | met |
| held_common_mode_offset | at most 2 mV | 0.121 | 0.0528 | 0.192 | extracted | met |
| held_common_mode_model | at most 2 mV | 0.123 | 0.055 | 0.194 | model | met |
| held_common_mode_conversion | at most 2 mV | 0.0136 | 0.0104 | 0.0178 | bias_conversion | met |
| pregain | at least 1.2 | 1.86 | 2.78 | 1.24 | extracted | met |
| pair_saturation | at least -0.2 V | -0.0961 | -0.0963 | -0.139 | extracted | met |
| bias_startup | at most 100 ns | 46.6 | 74.2 | 26.4 | extracted | met |
| bias_startup_level | at most 3 mV | 6.35e-04 | 6.36e-05 | 1.81e-04 | extracted | met |
| bias_startup_off | at most 0.1 V | 3.36e-04 | 4.25e-07 | 1.08e-03 | extracted | met |
| bias_spread | at most 2 mV | 0.326 | 1.32 | 0.175 | bias_conversion | met |
<!-- END rows -->

`junction_forward_bias` is measured on the sampler bench, which sets every bit of one side
before they clear. In the converter, bottom plates left at vref are pushed above vref when
the bits clear on the rising edge of `sample`, and the row fails there.

<!-- BEGIN run: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
Every figure in the tables above comes from the CI run of commit 2160cd0 on a clean clone, 2026-12-27 (`signoff run signoff/becsar.toml`).
<!-- END run -->

Missed rows stand in `signoff/pending` with their reasons, and `doc/failures.md` keeps the
attempts made on them. The crossings of the specification's ranges are in `doc/crossings.md`.

## Drawn blocks

Each drawn block has its own configuration of kind analog, which requires zero DRC errors in
the kit's KLayout deck and in Magic's full rules, an LVS match, and its own row on its
extraction at the three corners (`signoff run signoff/NAME.toml`, same CI run).

| block | area | row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| `sr_latch` | 67 um2 | set or reset to q | 0.19 ns | 0.32 ns | 0.13 ns | 0.5 ns |
| `cmp_core` | 500 um2 | clk1b edge to outputs split by vdd/2 | 1.10 ns | 1.34 ns | 1.04 ns | 1.5 ns |
| `clk2_delay` | 1493 um2 | integration window | 0.85 ns | 1.07 ns | 0.76 ns | 0.6 to 1.25 ns |

Pictures of the layouts are in `doc/`.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must fail its
row.

| fault | patch | caught by |
|---|---|---|
| the input pair of `cmp_core` drawn with one finger short | `tests/faults/cmp_core_pair_fingers.patch` | LVS of `signoff/cmp_core.toml` |
| the clk2 chain's first stage drawn as a plain inverter | `tests/faults/clk2_short_chain.patch` | `pregain` |
| the return capacitor of the tail bias left out of `clk2_delay` | `tests/faults/clk2_no_return.patch` | `bias_spread` |
| the drivers of weights 32 and 16 of `cdac` on each other's bit | `tests/faults/cdac_swapped_bits.patch` | `dc_codes` |
| the MIM lines of `cdac` without `mult`, so each weight draws one unit's mismatch | `tests/faults/cdac_one_draw.patch` | `array_area_law` |
| the last comparison never stored by `sar_logic` | `tests/faults/sar_logic_skip_lsb.patch` | `logic_bench` |

The swapped bits also move the model, because the model bench measures the array's steps in
the order of the bits. At tt with no mismatch, `make fault-model` on commit cc2f33a gave a model
SNDR of 26.36 dB (SFDR 35.16 dB), against 59.02 dB (SFDR 76.5 dB) for the same bench on the
unpatched tree (`signoff sim signoff/becsar.toml model --corner tt --samples 0`, 2026-12-25).

## Running it

The main job converts the eight DC levels, and two near full scale, with the whole converter
on transistors at tt, then runs the model with its noise off on the same levels:

    make dc_codes

The tests of the project's own measurements, model and logic:

    make test

`make build` compiles the conversion logic for d_cosim and draws the three layouts into
build/gds with Magic. `make NAME CORNER=ss_cold` runs one bench at one corner (for example
`make model`, which simulates the blocks, writes the model's parameters and runs its record of
4096 samples), and `make signoff` runs the whole sign-off. `make logic` runs the logic's
self-checking bench and its reset test, and `make flow` routes `sar_logic` with the stock
OpenROAD flow and prints its violations and slacks. After a sign-off run, `make plots` and
`make datasheet RUN="..."` redraw the plots and rewrite the tables of the datasheet and of this
file from its folders.

Outside CI, `make breakdown` steps one comparator device's threshold at a time and prints its
weight on the offset shift, `make crossings` runs each block's shortest bench at the crossings
of the specification's ranges, `make fault-model` runs the model bench on a copy with the
array fault applied, and `make layout-png` and `make flow-png` redraw the layout pictures in
doc/.

## CI time

The CI run of commit 2160cd0 took 3819 s on an 8-core machine from a clean clone and exited 0.
The converter's sign-off took 3701 s of it, of which its five planted faults took 898 s, and
the three drawn blocks 53 s. Its bench runs add up to 360 minutes, as printed by
`benches/run_times.py` at the end of CI. Each ngspice run is single-threaded, so its wall time
stands for its CPU time when the machine has a core for it. In this run all eight cores were
busy throughout, and most benches' runs took 1.5 to 1.9 times as long as in the CI run of commit
8388e67, whose benches added up to 149 minutes in 1693 s. The results above come from the
same run.

| bench | runs | minutes |
|---|---|---|
| offset | 96 | 104.8 |
| offset_redraw | 90 | 97.0 |
| model | 30 | 78.2 |
| decision | 36 | 27.5 |
| sine | 1 | 16.9 |
| dc_codes | 3 | 14.1 |
| array_mismatch | 2 | 7.4 |
| bias_conversion | 3 | 5.9 |
| sampler | 3 | 5.0 |
| flow | 1 | 2.1 |
| noise | 12 | 1.1 |
| logic | 1 | 0.1 |
| total | 278 | 360.1 |

A model run takes about 100 s on an idle core: 19 s for the array bench, 43 s for the four
offset searches, 19 s for the four noise runs and 20 s for the model itself (Icarus, 4098
conversions). A `dc_codes` run adds the same block simulations to its transistor run.
Extraction splits every finger of the drawn blocks into its own device, which makes each
comparator run about three times slower than on the schematic. The second draw of the offset
bench and the decision time at every crossing add about 90 and 24 runs to the earlier run's
164. On a 2-core machine the whole run is estimated at over 120 minutes from these figures,
beyond what CI allows there, and it was not timed.

## Tools

The project needs the `signoff` command on PATH. It runs every bench at the three corners,
with the mismatch samples, and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in `signoff/pending`, which CI prints.

It also needs ngspice 45 with XSPICE, Verilator, Icarus Verilog (the model, the logic's
benches and its reset test), GNU make, Magic and Netgen for the layouts, Yosys and OpenROAD
with OpenROAD-flow-scripts under `FLOW_HOME` for the logic's flow, and the SKY130 PDK under
`PDK_ROOT`. The layout pictures use the klayout module of `$PYTHON_EXE`. CI installs scipy,
pytest and matplotlib from the package registry.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf subcircuits and the wrappers `comparator` and `adc_core` |
| `rtl/` | `sar_logic` and its d_cosim wrapper |
| `model/` | the real-number model around `sar_logic`, its testbench and an ideal parameter set |
| `flow/` | the OpenROAD flow configuration, constraints and script of `sar_logic` |
| `benches/` | ngspice decks, their control scripts, command benches and the logic's benches |
| `layout/` | Magic scripts of the drawn blocks, their shared helpers and the picture script |
| `becsar/` | block simulations, model runner, error budget, spectrum, linearity and log readers |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design-failure notes, crossings, plots and their scripts |
