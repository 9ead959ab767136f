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
<!-- END rows -->

The stretch rows gate nothing.

<!-- BEGIN stretch: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
<!-- END stretch -->

## Converter at each corner

Offset, gain error and power come from the whole converter on transistors at the eight DC
levels. The dynamic figures (SNDR, SFDR, ENOB) come from the model's record of 4096 samples
at 2.42 MHz and -1 dBFS, over the ten mismatch samples of each corner. The 64-sample sine on
transistors at tt is a short check that sits at the quantisation limit and cannot show spurs
below about -64 dBc.

<!-- BEGIN converter: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
<!-- END converter -->

## Error budget

The budget adds the contributors of the first mismatch sample at each corner, with the DAC
mismatch taken from the kit's unit sigma rather than from the sample's own steps. It is
compared with the model's SNDR of the same sample.

<!-- BEGIN budget: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->
<!-- END budget -->

## Sampling switch

The specification names transmission-gate sampling switches. We use a bootstrapped NMOS
instead. A transmission gate at ss_cold and 1.62 V reaches about 2.4 kohm near 0.8 V, where
neither device has much gate drive, and even with an lvt PMOS and both bodies following the
input it gave 47 dB of sampler-only SNDR at ss_cold against the 64 dB share of the budget. The
bootstrapped NMOS holds its gate one supply above the input while tracking and gives the
sampler-only SNDR in the project rows above (`sampler_sndr`).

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
<!-- END run -->
