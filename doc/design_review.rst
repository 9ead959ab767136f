Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below was worked through a concrete failing case. The table keeps the case, its severity,
what we changed and the bench or run that now covers it. Changes made later to the
architecture are reviewed the same way and follow the first table.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The regular PMOS threshold is about 1.1 V at ss and -40 C. At 1.62 V and a common
       mode of 0.6 V the comparator pair gets 1.02 V of gate drive and stays below
       threshold, and the cdac driver PMOS gets only vref.
     - serious
     - The input pair, the latch PMOS and the cdac driver PMOS are lvt with L of at least
       0.35 um. The driver well is on vref.
     - ``decision``, ``offset`` and ``noise`` at ss_cold and a common mode of 0.6 V, with
       the pair and tail overdrive printed by ``decision``. ``cdac_step`` at ss_cold
       (make target, outside CI).
   * - DR2
     - A plain transmission gate at ss_cold and 1.62 V reaches 2.4 kohm near 0.8 V, which
       limits the sampler alone to about 42 dB.
     - serious
     - First lvt PMOS with both bodies following vin, which still gave 47 dB at ss_cold.
       The switch is now a bootstrapped NMOS (A4 below).
     - ``sampler`` at every corner, printing ``sndr_db`` and ``ron_max_ohm``, with
       project rows. ``sine`` at tt.
   * - DR3
     - Seven of the ten decisions happen below the 0.1 V test point of the
       specification, down to a floor of a few tens of mV.
     - serious
     - The comparator is sized for the floor. Decision, offset and noise also run at the
       floor common mode.
     - Project rows of ``decision``, ``offset`` and ``noise`` at the floor, every corner.
       The model interpolates offset and noise over 0, 0.1, 0.3 and 0.6 V from its own
       block simulations, and ``model_agreement`` holds its codes to the transistors'.
   * - DR4
     - The pair is in strong inversion at 0.1 V and near threshold at 0.6 V, so the pre-gain
       changes several-fold and the latch offset shows up as a shift.
     - serious
     - lvt latch PMOS for headroom, large latch devices, and the clk2 delay set for the
       slowest integration (ss_cold at 0.6 V).
     - ``decision`` prints the pair margin at the clk2 edge and the pre-gain. The
       30-sample ``offset`` run at every corner.
   * - DR5
     - With the switch, comparator and wiring, Cp/Ctot reaches 6 to 7 % and a -0.5 dBFS sine
       clips.
     - serious
     - SNDR is judged at -1 dBFS and Cp/Ctot must stay below 8 % at every corner. Units of
       the array sample vin to restore full scale (see A1 below).
     - ``sampler`` prints ``cp_ratio_pct`` with a project row at every corner.
       ``dc_codes`` converts the 1.05 V levels at every corner.
   * - DR6
     - Late in a conversion the top plates sit near the floor while vin may be 1.125 V,
       and an off NMOS leaks about 1 LSB at ff_hot.
     - moderate
     - Regular-Vt NMOS with its body at vss in hold.
     - The hold part of ``sampler`` (``droop_lsb``) with a project row at every corner.
       The model carries the droop rates that its array bench measures at the floor with
       vin at 0 V and 1.2 V.
   * - DR7
     - An unresolved decision drives both latch inputs high together, and a NOR latch
       leaves q mid-rail with a race on release. A deck that repeats one polarity shows a
       single edge from the operating point.
     - moderate
     - ``decision`` alternates the input sign from a defined latch state and reports the
       slower edge. ``sr_latch`` leaves q at a rail for an unresolved decision.
     - The 1 uV case of ``decision`` at every corner.
   * - DR8
     - A 1 % unit sigma gives 0.27 mV rms of DAC error, not 0.2 mV.
     - moderate
     - The budget takes the unit sigma of the library that is simulated. The kit's combined
       library, which signoff runs, gives the 1 by 1 um unit 0.41 % and reads the area of
       its draw from ``mult``; the older ngspice library gives 2.87 % and reads ``mf``. An
       earlier correction here had it the wrong way round (see M1 below). ``cdac`` now passes
       ``m=N mult=N mf=N``, so every weight draws the mismatch of its whole area in both.
     - ``tests/test_budget.py`` (1 % gives 0.265 mV at full scale, 0.41 % and 2.87 % for the
       two libraries), the project row ``array_area_law``, and the ``sndr`` row on the
       model with ten mismatch samples at each corner.
   * - DR9
     - Ten common modes a model sample put the run at about 230 CPU minutes.
     - moderate
     - Four common modes with interpolation, short transients in the offset search, and
       a ceiling of 180 CPU minutes.
     - The whole sign-off run is timed in CI and recorded in the README.

Changes to the architecture
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The top-plate parasitic attenuates the DAC steps but not the sampled input, so
       full scale is 2.4 Vpp times Ctot/(Ctot+Cp) and inputs near 1.2 V clip.
     - moderate
     - During tracking the bottom plates of weights 16 and 2 sample vin, and return to vref
       after the top switch opens and before the first comparison. ``cdac`` gains the
       ports ``vin`` and ``sample`` for this. The group is set so that full scale stays at
       or above 2.4 Vpp at every corner.
     - ``sampler`` prints ``full_scale_vpp``. ``dc_codes`` converts +1.15 V and -1.15 V,
       with a project row that neither code clips.
   * - A2
     - Bodies that follow vin from the moment the switch closes forward-bias their
       junctions when vin steps by 1.2 V against the held top plate.
     - moderate
     - The switch body is released from vss after ``sample`` rises, once the top plate has
       followed the step, and then follows vin. The release takes 1.3 ns at ff_hot to 3.4 ns
       at ss_cold (``release_ns``), not the 1 ns first written here.
     - ``sampler`` prints ``junction_fwd_mv`` for a full-scale step, with a project row.
   * - A3
     - A hold test with the DAC idle never brings a top plate near the floor, so it misses
       the worst leakage of DR6.
     - moderate
     - The hold bench steps one side's DAC until its top plate reaches the floor, with vin
       at 0 V and 1.2 V.
     - ``droop_lsb`` of ``sampler``.
   * - A4
     - The transmission gate of DR2 gives 47 dB sampler-only SNDR at ss_cold against the
       64 dB target, because its PMOS carries the top of the range with a charge that is
       not linear in vin. No size met both ss_cold and tt.
     - serious
     - A bootstrapped regular-Vt NMOS in deep n-well, whose body is the bottom plate of the
       boost capacitor. The gate discharges through a cascode held at vdd.
     - ``sampler`` at every corner, with the rows of DR2, DR5, DR6 and A2.

Review of the bootstrapped switch
---------------------------------

The bootstrapped switch of A4 was reviewed in the same way. The findings below come from
sampler runs at the three corners and at extra crossings (ss at 1.98 V and -40 C, ff at
1.62 V and 105 C), with default and tightened simulator tolerances.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Devices of the bootstrap see more than 1.98 V. At the sampling edge the gate is
       discharged while the boost plate is still near vdd plus a falling bottom plate, so
       the lvt gate PMOS sees 2.17 to 2.20 V at ss with 1.98 V. The rising edge of
       ``sample`` kicks the PMOS gate node about 80 mV above vdd.
     - serious
     - Every device but xmn is now one of the kit's 5 V devices, held to its 5.0 V gate
       rating. See L5.
     - ``stress_max_v`` and ``stress_5v_max_v`` of ``sampler``, with a project row each at
       every corner.
   * - R2
     - At ngspice's default tolerances the sampler SNDR moved from 69 to 84 dB at tt when
       the tolerances were tightened, and the stress read low.
     - moderate
     - ``sampler`` runs with reltol of 1e-5.
     - ``sampler``.
   * - R3
     - The stress search left out the PMOS gate node against vdd, the discharge device's
       gate and the bottom plate's pull-down.
     - moderate
     - Those terms are in the search.
     - ``stress_max_v`` of ``sampler``.
   * - R4
     - The attenuation group of 32 units was set for the transmission gate's Cp and gave a
       full scale of 2.47 to 2.50 Vpp with the new switch.
     - moderate
     - The group is now weights 16 and 2.
     - ``full_scale_vpp`` of ``sampler``.
   * - R5
     - The hold pedestal and the attenuation group move the last decision's common mode
       well below the 45 mV that the comparator floor rows tested.
     - moderate
     - The floor rows and the floor search of ``offset`` run at 15 mV, the common mode
       estimated from the sampler's Cp and pedestal.
     - Project rows of ``decision``, ``offset`` and ``noise`` at the floor.
   * - R6
     - The largest Ron is 40 ohm at ff with 1.62 V and 105 C, not at ss_cold where the
       switch was sized. SNDR there was still 71 dB.
     - moderate
     - None needed for the rows. The crossing belongs to the model's Ron tables.
     - The crossing runs, open in the pending list.
   * - R7
     - The comparator fixture left its input switch on, so kickback decayed through 50 ohm
       instead of landing on a floating top plate.
     - moderate
     - The fixture's switch opens 0.5 ns before each clk1 edge and closes after the capture
       edge.
     - ``decision``, ``offset`` and ``noise``.
   * - R8
     - The sign-off corners leave out ss at high supply, where R1 is worst.
     - minor
     - None yet.
     - The crossing runs, open in the pending list.

Review of the first converter
-----------------------------

The first converter on transistors was reviewed from its netlists, its benches and the decision
waveforms at ff_hot. The table keeps each finding with the fix and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The tail gate is switched hard to 0 V, so the tail current follows supply and process
       (about 189 uA at ff_hot) and the pre-gain at the clk2 edge is about 1 there. The
       latch decides alone, and the offset shift reaches 3.6 mV worst of 30.
     - serious
     - The tail gate sits on a Vgs/R reference while integrating, and the first stage of the
       clk2 chain is charged by a copy of the tail, so the window follows C/I and the outputs
       rise by about the same amount at every corner. Three levers were tried (doc/failures.md).
       The shift between 0.6 and 0.1 V now meets 1.5 mV at every corner, and the shift to the
       floor stays in the pending list.
     - ``offset`` (30 samples) at every corner, ``make breakdown`` outside CI, and the
       project rows ``pregain`` and ``pair_saturation`` at every corner and common mode.
   * - L2
     - The fixture's input switch dumps 13 to 43 mV of channel charge on the held input, so
       every comparator row ran below its common mode and the floor row below ground.
     - serious
     - Both fixture sources carry a common trim, set by two short runs to the first clk1
       edge, so the held common mode is the row's.
     - ``decision`` and ``offset`` print ``vcm_held_v``, with the project rows
       ``held_common_mode`` and ``held_common_mode_offset`` (within 2 mV).
   * - L3
     - The noise bench held its frozen outputs through copies of the reset NMOS, whose
       channel noise was 67 to 73 % of the estimate, at an output level unlike the
       transient's.
     - serious
     - The holds are noiseless resistors scaled until the outputs sit at a third, two thirds
       and all of the transient's level at the clk2b crossing. The worst point is the
       figure, still labelled an estimate from .noise.
     - ``noise`` at every corner and common mode.
   * - L4
     - Both comparator outputs rise above the SR latch's trip point before they split, so
       the rising q edge read 0.34 ns early at ff_hot, and the pair margin was read after
       the regeneration tails had pulled the latch sources up.
     - moderate
     - Each decision is taken where q and qb have separated by vdd/2, and the pair is read
       50 ps before the clk2b crossing.
     - ``decision`` at every corner, both polarities.
   * - L5
     - The bootstrap put 2.06 V across the discharge cascode at ss_cold, because the gate
       PMOS was still on when the gate discharge started, and the sample edge kicked pgate
       81 mV above vdd at ff_hot.
     - serious
     - Three attempts on edge timing left 2.03 V at every 1.98 V corner, because the limit
       equals the supply and any coupling passes it. Every device of the switch but xmn is
       now one of the kit's 5 V devices, the gate discharges to vss through a 5 V NMOS on
       ``hold``, and the search covers the phase drivers and the delay chain. The 1.8 V
       stress (xmn alone) is 1.74 / 1.60 / 1.87 V at tt / ss_cold / ff_hot and 1.94 V at ss
       with 1.98 V and -40 C, and the 5 V devices see at most 3.21 V. The sampler SNDR fell
       to 76.0 dB at ff_hot.
     - ``stress_max_v`` and ``stress_5v_max_v`` of ``sampler``, which name the device and
       terminal pair, at every corner and at the crossing of ss with 1.98 V and -40 C.
   * - L6
     - A full-scale step at the track edge lifts the bottom plates at vref by 0.36 to 0.40 V,
       beyond the project's 300 mV row, which looked only at the switch.
     - moderate
     - A second lvt PMOS to vref on weights 256 to 8 holds the bottom plates while tracking,
       which keeps every junction within 236 mV. The body is released 1.3 to 3.4 ns after
       ``sample`` rises, which ``release_ns`` prints.
     - ``junction_fwd_mv`` of ``sampler``, which now searches the array's bottom plates.
   * - L7
     - The larger hold pedestal of the rebuilt switch puts the last decision's common mode
       at 2 to 15 mV, below the 15 mV of the comparator's floor rows.
     - moderate
     - The floor rows and the floor search of ``offset`` run at 0 V.
     - Project rows of ``decision``, ``offset`` and ``noise`` at the floor.

Review of the comparator bias
-----------------------------

The reference, the tail-gate driver and the tracking delay chain of L1 add a self-biased block
to ``clk2_delay``, which changes the architecture. The change was reviewed in the same way,
from the netlists, the schematic runs at the three corners and the crossings, and scratch decks
for power-up, idle cycles and a stopped clock.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ff with 1.62 V and 105 C the pregain is 1.17 at 0.6 V, below the project's 1.2, on
       the schematic. The window and the output rise are held, but the pair's gm/Id is not
       (overdrive 0.17 to 0.21 V at ff_hot against 0.09 to 0.13 V at ss_cold).
     - moderate
     - The drawn blocks lengthen the window, and the crossing is rerun with them. A wider pair
       would raise gm/Id but adds top-plate parasitic.
     - The decision crossings in doc/crossings.md.
   * - B2
     - The start-up inverter stays on at ff_hot (start-up node 0.59 V, and 0.64 to 0.93 V at
       ff with cap high over 30 mismatch samples), so part of the reference current flows
       through the start-up and follows the supply.
     - moderate
     - A quarter copy of the reference PMOS lifts a sense node, which turns on an NMOS that
       holds the start-up node low once the reference runs. The node sits at 0.003 V or less
       at every corner and at the crossings, and the start-up takes 73 ns at ss_cold drawn.
     - The project row ``bias_startup_off``.
   * - B3
     - The start-up rows compare the ramped copy with the device under test, which carried the
       same stuck start-up, so they could not see B2.
     - moderate
     - ``decision`` prints the running reference's start-up node, ``startup_node_v``.
     - The project row ``bias_startup_off`` at every corner.
   * - B4
     - The offset bench searched 0.6 V with the reference in its active state, while bit 9 comes
       right after two idle cycles with ``bias`` 9.5 to 12.6 mV away from its active level. The
       worst ff_hot shift moved from 1.32 to 1.37 mV.
     - minor
     - The 0.6 V searches decide after an idle cycle with ``en`` low.
     - ``offset`` at every corner.

Found sound in the same review: start-up from 1 us and 1 ms supply ramps at five corners with
no second state, reference headroom at 1.62 V and -40 C, bias recovery after ``en`` or the clock
is held low and after the clock is held high for 500 ns, and power within the 0.4 mW limit.
The architecture's 60 uW share for the comparator no longer holds, and its start-up statement
is replaced by the rows above.

Review of the drawn comparator and the model
--------------------------------------------

A review of the drawn comparator, its benches and the model found the faults below, each with a
failing case on the extracted comparator or under signoff's own header. Figures of the fixes
are from ``signoff sim`` runs recorded in doc/failures.md, and the converter's figures from the
CI run named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Under signoff, which simulates the kit's combined library, ``cdac``'s ``m=N mf=N``
       made each weight N copies of one draw. The 256-unit weight read 0.42 % sigma, the
       sigma of one unit, and the model's SNDR of 49.1 dB worst was this artefact.
     - serious
     - Every MIM line passes ``m=N mult=N mf=N``, so each weight draws the mismatch of its
       whole area in either library. The budget takes the combined library's 0.41 % unit
       sigma, and the datasheet gives the model's SNDR under the older library's 2.87 % as a
       sensitivity. DR8 and doc/failures.md are corrected. With nothing else changed the
       model read 56.62 to 57.38 dB at ff_hot, 58.49 to 59.18 dB at tt and 59.13 to 59.83 dB
       at ss_cold (``signoff sim signoff/becsar.toml model --samples 10`` on commit 8299a3b).
     - ``array_mismatch`` reads 1000 copies of the array's MIM lines, and the project row
       ``array_area_law`` holds every weight to the area law within 0.8 to 1.2 (1.03 at tt in
       the CI run named in the datasheet). The planted fault that drops ``mult`` reads 16.6
       (a patched copy of commit 8299a3b at tt). The ``sndr`` row with ten samples at each
       corner.
   * - M2
     - ``pregain`` divided the +1 mV decision alone and printed 1.50 at ff_hot, where the
       differential gain was 1.19 to 1.28.
     - serious
     - Pregain is the difference of the two polarities' output differences over the
       difference of their inputs, and the output imbalance is printed on its own.
     - ``pregain`` at every corner and common mode (1.24 lowest, at ff_hot).
   * - M3
     - At ff_hot the pair's margin at the floor was -0.131 V, its overdrive 0.17 to 0.20 V,
       and the floor shift 2.27 mV with 0.74 mV of floor noise.
     - serious
     - Three levers were tried. A constant-gm reference from the pair's device type raised
       the ff_hot current 2.6 to 4.4 times over ss_cold and lost pregain and start-up. A 24/0.5
       pair missed the specification's offset shift at tt and ss_cold. A mirrored core with the
       pair's dummies in its diffusion missed it at ss_cold once the bias return of M4 was in.
       None is kept. With the M4 fix and the N2 sizes the floor shift is 1.84 / 2.23 / 1.84 mV at
       tt / ss_cold / ff_hot and stays in the pending list, and the floor noise at ff_hot is
       0.75 mV.
     - ``pair_saturation``, ``pregain``, ``offset_shift_floor`` and ``input_noise_low_cm``
       at every corner on the extracted comparator.
   * - M4
     - Through a conversion at ff_hot the bias stood +0.25 mV from idle for bit 9 and
       +18.6 mV from bit 6 on, so bit 9 was decided at a tail current about 6 % off. The
       offset bench idled one cycle where the converter idles two, and the model's 0.3 V
       search held its common mode unchecked.
     - moderate
     - Most of the kick came from the 27 fF null capacitor itself. A 37 fF capacitor from bias
       to an inverted clk2b returns its charge after the window, which leaves the spread at
       0.32 / 1.31 / 0.19 mV. The 0.6 V offset searches idle two cycles, and the model's
       offset table holds all four searches within 2 mV.
     - ``bias_conversion`` with the rows ``bias_spread`` and ``held_common_mode_conversion``
       at every corner, the planted fault that removes the return, and the row
       ``held_common_mode_model``.
   * - M5
     - ``sampler`` at ff_hot gave 2.025 V of gate-source on xmps with the limit equal to the
       supply. Read over every device of the switch, the phase drivers included, it was 2.185 V.
     - serious
     - Every device of the switch but xmn is one of the kit's 5 V devices, held to its 5.0 V
       gate rating, and the gate discharges to vss. The 1.8 V stress is at most 1.87 V at the
       corners and 1.94 V at ss with 1.98 V and -40 C.
     - ``switch_stress`` and ``switch_stress_5v`` at every corner and at that crossing.

Of the lesser observations:

- The latch halves of the drawn ``cmp_core`` are shifted copies, not the mirror images that the
  plan describes. A mirrored drawing was made and passed DRC and LVS, but with the bias return
  it missed the offset shift at ss_cold, so the shifted copies stay. The pair's dummies still
  sit in their own diffusions.
- Through every decision the decision time at ss_cold is 1.80 ns against 2.0 ns. A 1.7 ns
  target was missed, because most of the time after clk2b is regeneration from 2 to 3 mV with
  both outputs near 0.9 V, and the window copy cannot shorten it without losing pregain at
  ff_hot.
- Each block deck of the model still draws its own mismatch under the sample's seed.

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Offset shift 1.875 mV at ss_cold on a second 30-sample draw.
     - serious
     - Five levers tried, none kept: 32/0.15 regeneration tails cut the sigma from 0.58 to
       0.45 mV but raised the floor noise at ff_hot past 0.8 mV. The new drawing's draws meet
       the row.
     - ``offset_shift_redraw`` at every corner
   * - N2
     - Decision time 2.13 ns with slow devices at 1.62 V and 105 C.
     - serious
     - Latch NMOS 6/0.2 and a 3 uA bleed, 1.87 ns at the worst crossing.
     - ``decision_time_crossings`` at every corner
   * - N3
     - ``junction_forward_bias`` holds on the sampler bench only, and the converter's offset was
       given without mismatch.
     - moderate
     - The datasheet and README state both, with the comparator's untrimmed offset.
     - datasheet text
