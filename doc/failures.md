# Design failures

Each entry is a failure met while designing, with its cause and the fix or its state. Figures
name the bench and corner that gave them, all on the schematic with `signoff sim`.

## Sampler distortion at ss_cold (open)

The sampler-only SNDR misses its own row of 64 dB at ss_cold and at tt.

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

- At ss_cold, E gives 47.0 dB (51.5 dB at a low input frequency). A 40 um PMOS (G) gives
  51.2 dB at ss_cold but 55.5 dB at tt and Cp/Ctot of 8.42 % at ff_hot, which fails its row.
  A 90 um NMOS (H) gives 45.4 dB at ss_cold.
- State: E is kept, 63.6 dB at tt, 47.0 dB at ss_cold, 68.5 dB at ff_hot. No transmission
  gate size meets both corners. A bootstrapped NMOS switch is the likely fix and changes the
  architecture, so it needs the same review before it lands. The row stays in the pending
  list with these figures.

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
