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

RESULTS_TABLE

## Running it

The main job converts the eight DC levels with the whole converter on transistors at tt:

    make dc_codes

The tests of the project's own measurements and logic:

    make test

`make build` compiles the conversion logic for d_cosim. `make NAME CORNER=ss_cold` runs one
bench at one corner, and `make signoff` runs the whole sign-off.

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
