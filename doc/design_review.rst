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
     - lvt PMOS, regular NMOS in deep n-well, both bodies follow vin while tracking and
       return to the rails in hold. Sized at ss_cold with the array at cap high.
     - ``sampler`` at every corner, printing ``sndr_db`` and ``ron_max_ohm``, with
       project rows. ``sine`` at tt.
   * - DR3
     - Seven of the ten decisions happen below the 0.1 V test point of the
       specification, down to a floor of a few tens of mV.
     - serious
     - The comparator is sized for the floor. Decision, offset and noise also run at the
       floor common mode.
     - Project rows of ``decision``, ``offset`` and ``noise`` at the floor, every corner.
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
     - The budget uses the kit's 0.41 % for the 1 by 1 um unit.
     - Not built yet: the error budget and its known-answer test are open in the pending
       list.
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
     - During tracking the bottom plates of a group of weights totalling about Cp sample
       vin, and return to vref after the top switch opens and before the first
       comparison. ``cdac`` gains the ports ``vin`` and ``sample`` for this.
     - ``sampler`` prints the full scale. ``dc_codes`` prints the code span error.
   * - A2
     - Bodies that follow vin from the moment the switch closes forward-bias their
       junctions when vin steps by 1.2 V against the held top plate.
     - moderate
     - The bodies stay at the rails until the top plate has reached vin, a few ns after
       ``sample`` rises, and then follow vin.
     - ``sampler`` prints ``junction_fwd_mv`` for a full-scale step, with a project row.
   * - A3
     - A hold test with the DAC idle never brings a top plate near the floor, so it misses
       the worst leakage of DR6.
     - moderate
     - The hold bench steps one side's DAC until its top plate reaches the floor, with vin
       at 0 V and 1.2 V.
     - ``droop_lsb`` of ``sampler``.
