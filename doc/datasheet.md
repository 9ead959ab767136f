# becsar datasheet

becsar is a 10-bit, 5 MS/s fully differential SAR ADC on SKY130 for the diagnostic-monitor
channel of an optical transceiver. Both inputs are sampled on the top plates of two binary MIM
arrays of 512 units a side. After sampling, each decision pulls one bottom plate of the higher
side from the reference to ground, so the comparator's common mode falls from 0.6 V to a few
millivolts in every conversion, by the same steps whatever the code. The comparator is a
single-stage dynamic comparator in which a PMOS input pair injects its current into the sources
of a cross-coupled latch. A delayed clk2 from an inverter chain switches in tails that speed
regeneration, and an SR latch holds each decision. The comparator's tail sits on a Vgs/R
reference while it integrates, and the delay chain is charged by a copy of the tail, so the
integration window follows the tail current and the pre-gain holds over the corners.

We draw the comparator core, its SR latch and the clk2 delay in Magic and simulate them from
their extraction. The sampling switches and the arrays are schematics with junction areas and
estimated wire loads. The conversion logic is synthesisable SystemVerilog, routed on sky130hd.

## Pins

| pin | direction | description |
|---|---|---|
| `vinp`, `vinn` | analog in | differential input, 0 to 1.2 V each around 0.6 V, 2.4 Vpp differential full scale |
| `vref` | supply | 1.2 V reference, decoupled on chip by 20 pF |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `clk` | in | 60 MHz bench clock, 12 cycles a conversion |
| `rst_n` | in | asynchronous reset of the logic, low active |
| `data[9:0]` | out | offset binary code, 512 at zero differential input |
| `valid` | out | high for the clock cycle in which `data` holds a new code |

Inside the macro, the logic drives `sample`, `en`, `dacp[8:0]` and `dacn[8:0]` and reads `q`.

## Conversion timing

A conversion lasts 200 ns. Tracking takes 25 ns and each decision 8.3 ns, followed by 8.3 ns in
which the array settles.

| cycle | clk high | clk low |
|---|---|---|
| 0 | `sample` rises, `data` and `valid` update, all DAC bits clear | track |
| 1 | track | `sample` falls, the hold starts |
| 2 to 11 | `en` high, decision of bit 9 down to bit 0 | comparator resets, `q` registered, one DAC bit set |

The code of conversion n appears on `data` at the rising edge of cycle 0 of conversion n+1, so
the latency is 12 clock cycles. The first conversion after reset gives a valid code.

## Operating conditions

| condition | range |
|---|---|
| supply `vdd` | 1.62 to 1.98 V |
| reference `vref` | 1.2 V |
| temperature | -40 to 105 C |
| input common mode | 0.6 V |
| source impedance of each input | 50 ohm |
| clock | 60 MHz, 100 ps edges |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and
capacitors) and ff_hot (ff, 1.98 V, 105 C, low resistors and capacitors).

## Specification figures

Each figure is the worst over its runs at that corner, from the sign-off run named at the end
of this sheet. In the source column, extracted means that the comparator core, its latch and
the clk2 delay come from their layout extraction. Mixed means the whole converter on
transistors, with those three extracted and the sampling switches and arrays as schematics.
Model means the real-number model with parameters from block simulations at the same corner
and mismatch sample. Rows that stand in the pending list are missed and named there with
their attempts.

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

The offset shift spreads over the mismatch samples with a sigma of about 0.6 mV at ss_cold, so
1.5 mV lies about 2.5 sigma out. `offset_shift` and `offset_shift_redraw` run the same 30 seeds
in two draws, with the comparator instanced after or ahead of the bench's own devices. Both
meet the limit in the run named at the end of this sheet, but a further draw of 30 samples
would miss it about one time in three.

The stretch rows gate nothing.

<!-- BEGIN stretch: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| decision_time_stretch | at most 1.0 ns | 1.36 | 1.8 | 1.26 | extracted | missed (stretch) |
| sndr_stretch | at least 58 dB | 58.7 | 58 | 56.5 | model | missed (stretch) |
<!-- END stretch -->

## Converter at each corner

Offset, gain error and power come from the whole converter on transistors at the eight DC
levels. The dynamic figures (SNDR, SFDR, ENOB) come from the model's record of 4096 samples
at 2.42 MHz and -1 dBFS, over the ten mismatch samples of each corner. The 64-sample sine on
transistors at tt is a short check that sits at the quantisation limit and cannot show spurs
below about -64 dBc.

The array's weights draw the MIM mismatch of their whole area, as the kit's combined library
sets it, and the project row `array_area_law` holds every weight's sigma to that law. The
model's SNDR is then set mostly by quantisation and the comparator's noise at the floor.

<!-- BEGIN converter: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| offset at midscale, LSB | -0.5 | -0.5 | -0.5 | mixed |
| gain error over the eight DC levels, % | -1.67 | -2.12 | -0.78 | mixed |
| power at the DC levels, mW | 0.186 | 0.149 | 0.26 | mixed |
| of which from vref, uW | 5.9 | 7.5 | 4.5 | mixed |
| model SNDR, median of the samples, dB | 58.8 | 58.9 | 56.8 | model |
| model SNDR, worst sample, dB | 58.7 | 58 | 56.5 | model |
| model SFDR, worst sample, dB | 72.7 | 65.8 | 67.7 | model |
| model ENOB, worst sample, bits | 9.46 | 9.33 | 9.1 | model |
| Walden figure of merit, fJ a step | 52.3 | 41.3 | 91.8 | mixed and model |
| Schreier figure of merit, dB | 160.1 | 161.2 | 156.7 | mixed and model |
<!-- END converter -->

<!-- BEGIN offset: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
Offset and gain error are for devices without mismatch. The comparator's untrimmed offset at 0.6 V, up to 15.1 mV over the offset bench's samples at ff_hot, moves the converter's offset by up to about 6 LSB.
<!-- END offset -->

The kit has two model libraries, and their MIM mismatch differs. signoff simulates the combined
library, which gives the 1 by 1 um unit a 0.41 % sigma, and the array is designed to it. The
older ngspice library gives the same unit 2.87 %. The table below scales each sample's DAC
step errors by the ratio of the two and runs the model's record again, with everything else
as measured, as a sensitivity of the SNDR to that law.

<!-- BEGIN sensitivity: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
| model SNDR with step errors times 7.03, dB | tt | ss_cold | ff_hot |
|---|---|---|---|
| median of the samples | 50.4 | 51.3 | 49.5 |
| worst sample | 48.8 | 49.6 | 47.8 |
<!-- END sensitivity -->

## Error budget

The budget adds the contributors of the first mismatch sample at each corner, with the DAC
mismatch taken from the combined library's unit sigma rather than from the sample's own
steps. It is compared with the model's SNDR of the same sample.

<!-- BEGIN budget: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
| contributor, mV rms | tt | ss_cold | ff_hot |
|---|---|---|---|
| quantisation | 0.677 | 0.677 | 0.677 |
| comparator noise | 0.407 | 0.325 | 0.733 |
| offset shift | 0.0381 | 0.0318 | 0.081 |
| dac mismatch | 0.119 | 0.119 | 0.119 |
| ktc | 0.0795 | 0.0615 | 0.103 |
| sampler distortion | 0.0653 | 0.06 | 0.119 |
| hold droop | 6.67e-04 | 1.91e-05 | 0.148 |
| budget SNDR, dB | 59.4 | 59.9 | 57.3 |
| model SNDR of the same sample, dB | 58.8 | 59.3 | 56.6 |
<!-- END budget -->

## Sampling switch

The specification names transmission-gate sampling switches. We use a bootstrapped NMOS
instead. A transmission gate at ss_cold and 1.62 V reaches about 2.4 kohm near 0.8 V, where
neither device has much gate drive, and even with an lvt PMOS and both bodies following the
input it gave 47 dB of sampler-only SNDR at ss_cold against the 64 dB share of the budget. The
bootstrapped NMOS holds its gate one supply above the input while tracking, and gives 82.0 dB
of sampler-only SNDR at ss_cold and 76.0 dB at ff_hot in the run named below (`sampler_sndr`).
Every device of the switch but the main NMOS is one of the kit's 5 V devices, held to its
5.0 V gate rating (`switch_stress_5v`), so the main NMOS alone is held to 1.98 V
(`switch_stress`).

## Untrimmed status

The converter has no trim. Every figure in this sheet, including the comparator offset and
the gain and offset errors, is untrimmed.

## Plots

- `model_spectrum.png`: the model's spectrum at tt.
- `dc_code_error.png`: code error against input at the eight DC levels, transistors and model.
- `comparator_vs_cm.png`: comparator offset and noise against common mode, from the model's
  block simulations.
- `decision_time.png`: decision time at each corner and common mode.
- `cmp_core_layout.png`, `sr_latch_layout.png`, `clk2_delay_layout.png`: the drawn blocks.
- `sar_logic_layout.png`: the routed logic.

## Source of the figures

<!-- BEGIN run: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
Every figure in the tables above comes from the CI run of commit 2160cd0 on a clean clone, 2026-12-27 (`signoff run signoff/becsar.toml`).
<!-- END run -->
