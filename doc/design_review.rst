Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and read only
the specification, the plan and the locked limits. A second review of the plan and the specification
found three more cases (S1 to S3). Each finding is listed with the fix that the design carries and the
bench or run that covers it. Where that bench is not built yet, the item is on the pending list
(``signoff/pending``) and the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - A 47.3 MHz tone at 10 MS/s repeats every 100 conversions, so alternating probes see only 50
       phases each and the search stopped 3 to 4 codes off, or never stopped.
     - The trim stimulus is a full-scale tone at 4843/1024 × 10 MHz (47.2949 MHz), 512 phases a probe.
     - Search bench with many start phases and codes, the 47.3 MHz tone kept as a printed case. Not
       built yet (pending).
   * - R2
     - serious
     - The ladder's current through the 50 Ω of the DAC references dropped Vref to 0.492 V and the
       full-scale residue overloaded.
     - The ladder has its own pins (``vladp``, ``vladn``) and the DAC references carry no DC current.
     - ``function`` prints ``fullscale_margin_mv``; ``convert`` holds ``residue_after_trim``.
   * - R3
     - serious
     - At full scale the residue margin is 1.2 to 4.7 mV, and an op-amp offset of 0.5 mV, amplified
       4.3 times, overloads it.
     - The op-amp stores its offset on series input capacitors during ``phi1``.
     - ``function`` prints the margin; ``make mismatch-margins`` runs ``function`` and ``convert`` on 10
       mismatch seeds and records each margin; ``loop`` holds ``opamp_reset_stability``.
   * - R4
     - serious
     - Latches firing on the input pins before the MDAC sampled left 12.6 mV at the residue.
     - Every comparator samples on its own capacitors, and its latch fires only after ``phi1`` has
       released the MDAC. The out-of-range pair samples with the next stage.
     - ``function`` prints ``kick_mv``, the differential kick at the input pins at the MDAC's instant
       (budget 0.3 mV).
   * - R5
     - serious
     - Seven bisection steps on six comparators and two edges, twice a run, took far more CPU than
       planned.
     - One fine measurement a run after a coarse one of one comparator. The rising and falling ramps
       of every comparator share each transient, so a step costs one transient. Even so, a skew run
       costs about 15 core-minutes, because the whole stage simulates at about 10 s a clock period,
       and its 23 runs do not fit in CI.
     - The README records the core-minutes of each bench. ``skew`` runs outside CI as ``make skew``, and
       its two rows stay on the pending list with that reason.
   * - R6
     - serious
     - With a MIM load the delay step followed R·C from 0.78 to 1.22, and the fast range or the slow
       step failed.
     - MOS-capacitor load, a mean step budget of 13.3 to 19 ps, and a switched-capacitor bias if the
       first cut spread by more than 1.35.
     - ``delay`` at every corner. The crossed corners are a listed item of their own.
   * - R7
     - serious
     - The model left out the input network's loss, the reference at the pins and the MDAC's absolute
       sampling instant.
     - A 47.3 MHz run of the MDAC at each corner feeds all three to the model.
     - ``model_agreement``. Not built yet (pending).
   * - R8
     - serious
     - Events arrive one conversion late; credited to the probe in progress, the counters swap and the
       search never stops.
     - Each event is credited to the probe of the conversion that it belongs to.
     - Search bench case that fails with the attribution flipped. Not built yet (pending). The
       transistor side of the latency is covered by ``oor`` (S2).
   * - R9
     - moderate
     - End-segment residues beyond ±5/8 Vref are no error, yet gave 142 events a probe.
     - ``oor_hi`` counts only while ``d[5] = 0`` and ``oor_lo`` only while ``d[0] = 1``, in the decoder.
     - ``oor`` compares the qualified outputs with the residue and code on transistors; the search bench
       is pending.
   * - R10
     - moderate
     - Supply ripple moves the MDAC's own instant through the bootstrap and ``phi1e``.
     - Unit switch time constant at most 50 ps, and ``phi1e`` delayed by a supply-compensated replica.
     - ``vdda_ripple`` with its 47.3 MHz sine case; ``vddd_ripple`` prints ``mdac_shift_ps``.
   * - R11
     - moderate
     - ``alterparam`` with ``reset`` could redraw the mismatch at each bisection step.
     - The bisection runs in one ngspice process, and its last point is run again.
     - The skew bench's coarse search runs its last transient twice and fails when the answers
       differ. ``convert`` measures one delay in both of its processes and fails when they differ.
   * - S1
     - serious
     - After a slow supply ramp with the op-amp's nodes at 0 V, the reset ties its gates to its
       outputs, the input pair stays off and the outputs latch at ground.
     - A start-up circuit lifts the op-amp's gates towards ``vcm`` while the output common mode is low.
     - ``startup`` ramps the clocked op-amp from 0 V in 100 ns and 10 µs and checks its output common
       mode.
   * - S2
     - serious
     - Out-of-range comparators that sample late, swapped outputs or a latency error would pass every
       row, and production trim would stop at its start code.
     - The out-of-range pair samples at the rising edge of ``clk``, before ``phi2`` falls.
     - ``oor`` converts a 47.3 MHz sine at codes 8 and 56 and compares each qualified event with the
       residue and code of the conversion that it belongs to (project row ``oor_events``).
   * - S3
     - serious
     - The comparators' move to the taps waited only for ``phi1``, so at a late code on a fast corner
       they could leave the input before their own sample.
     - ``sub_tap`` rises only after both ``phi1`` and the comparators' own ``smp`` have fallen.
     - ``delay`` prints the least time from the later of ``phi1``'s fall and a sampling edge to
       ``sub_tap``'s rise over every code (project row ``tap_after_sample``).

Review of the first landing
---------------------------

The whole stage as first landed was reviewed by reading its netlists, benches and waveforms, with short
scratch runs at tt. Each finding is listed with the fix that the design or the benches now carry, and the
bench, row or run that covers it. Where a finding is still open, it stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - serious
     - Moving every breakpoint of ``vdda_ripple`` by 13 ps, with no ripple, changed the sine case's
       input-referred residues by 0.63 mVpp at tt, three times the 0.2 mVpp limit.
     - Breakpoint windows restart ngspice's integration at first order and moved the edges themselves.
       Every bench that times an edge or reads a sample forces its step with a 10 GHz pacing tone on a
       capacitor of its own (``benches/pace.inc``, with ``trtol=1``), and prints the same figure from
       two undisturbed runs whose tones differ by half a period. The analog-ripple decks also set
       ``reltol=2e-4``, because at slow the sine case's floor was 0.06 mVpp at the default 1e-3 and
       0.023 mVpp at 5e-4 against 0.002 mVpp at 2e-4 (``doc/failures.md``). The sine case now samples
       the sine at its zero crossing, where the slope is steepest, and its DC cases run in a transient of
       their own at ``reltol=2e-4`` and the default ``trtol``, because no edge moves a DC residue.
     - ``vdda_ripple`` at the corners (project rows ``analog_ripple_floor``, at most 0.05 mVpp, and
       ``analog_ripple_floor_share``), ``convert`` (``residue_floor_share``, the peak's conversion
       repeated at the same phase of the sine),
       ``vddd_ripple`` (``digital_ripple_floor``, at most 2 ps, and ``digital_ripple_floor_share``, at
       most a quarter of the margin), ``delay`` (``delay_floor`` and ``mdac_instant_spread_floor``, at
       most 0.2 ps) and ``settling`` (``settling_floor_share``, with one breakpoint moved). ``skew``
       prints ``skew_floor_ps``.
   * - F2
     - serious
     - At tt the skew at code 32 was -254 ps and the code nearest zero skew was 49, two codes from the
       search's clamp at 51.
     - The delay line's fixed load was raised, the comparators' tap switches widened and their latch
       delayed at slow, so that they no longer latch on moving bottom plates. Whole-stage picks give
       aligned codes 31, 32 and 37 at tt, slow and fast (scratch runs on commit 17a86ee, schematic).
       ``skew`` gives aligned codes 31, 33 and 36 at tt, slow and fast (``runs/skew.txt``, commit
       e76b05f, schematic). Under mismatch the delay line's and the replica's starving currents hung on
       one 0.5/0.25 diode each, and aligned codes ran from 6 to 63. Their bias mirrors are now 1/1 and
       4/1.4 units, and ``signoff sim`` of ``skew`` on commit e7e3e8f (schematic) gives aligned codes
       31, 36 and 36 at tt, slow and fast and 23 to 36 on the 20 samples. The crossings are not measured
       on this circuit (pending).
     - ``skew`` prints ``aligned_code``, held by the project rows ``aligned_code`` (16 to 47 at every
       corner), ``aligned_code_mismatch`` (16 to 47 on the 20 samples) and ``aligned_code_typical``
       (28 to 36 at tt) in ``signoff/quillo.toml``.
   * - F3
     - moderate
     - ``phi1e`` came 1544, 1516 and 1527 ps after the ``clk`` pin at codes 0, 32 and 63.
     - The coupling from the code to the MDAC's instant is removed in the clock generator.
     - ``delay`` prints ``mdac_spread_ps``, held by the project row ``mdac_instant_spread`` (2 ps).
   * - F4
     - serious
     - ``digital_ripple`` was 33.6 ps at slow, the sampling edge following ``vddd`` by 1.34 ps/mV.
     - The starving current of the delay line and of the ``phi1e`` replica is proportional to ``vddd``.
     - ``digital_ripple`` at every corner, with ``mdac_shift_ps`` printed beside it.
   * - F5
     - serious
     - A fresh CI run took 136 CPU-minutes of benches with ``skew`` and ``convert`` left out, and both
       as built would add some 220 more.
     - ``convert`` and ``skew`` run in ``signoff/quillo.toml``. The whole-stage decks take a 2 ns largest
       step outside their pacing windows. ``vdda_ripple`` reads a locked sine against one run without
       ripple and its DC cases without the pacing tone, and prints its floor at the corners only, and
       ``vddd_ripple`` paces only its judged conversions. The ``.ci/run`` of commit 30b7571 spent 356
       minutes in the stage's benches against 623 in that of a734e62 and 808 in that of c3911c8, each run's
       from its first file to its last with eight at once. A conversion costs some 12 s alone, every transient repeats a 52 s
       operating-point transient, and the pacing tone's ``trtol=1`` about doubles a run
       (``doc/runs.md``), so the budget is not met yet (pending).
     - The README records the CPU-minutes of each bench and of the whole run.
   * - F6
     - moderate
     - Bisecting decisions costs some 70 conversions a skew run and is not repeatable near the flip.
     - ``skew`` reads all six comparators' held samples on one triple of ramps through zero, 9
       conversions a mismatch sample and 12 a corner with the floor, and reads the MDAC with the stage's
       own gain error and the reference at its pins.
     - ``tests/test_skew.py`` and ``tests/test_stagebench.py``, with a case whose ``D`` changes between
       the rising and falling conversion; ``skew`` prints ``skew_floor_ps`` and ``skew_floor_share``
       (project rows ``skew_floor``, 2 ps, and ``skew_floor_share``, 0.25).
   * - F7
     - moderate
     - ``make convert``, the main job, took about an hour and exited 1.
     - The main job runs ``convert`` at tt in one ngspice process, exits 0 when the 100 conversions ran,
       and draws input, code and residue into ``doc/convert.png``.
     - A recorded run of the main job (``runs/convert.txt``, commit e7e3e8f, schematic): code 30 and
       0.49572 V at tt in 848 s and 13.31 CPU-minutes with other runs sharing the machine, within its 20.
   * - F8
     - serious
     - The DC full-scale margin is 0.45 mV at tt, and no mismatch run had looked at it.
     - One differential top-plate switch in the MDAC, and long-channel bias mirrors in the delay line and
       the ``phi1e`` replica.
     - ``make mismatch-margins`` on 10 samples, recorded in ``runs/``. ``skew``'s 20 mismatch
       samples in the ``.ci/run`` of commit c3911c8 showed DC gain errors of up to 61 % in half of them.
       The op-amp's start-up detector fired while the common-mode feedback settled and pulled the floating
       gates unequally. It now holds the common-mode control at ``pbias`` (``doc/failures.md``), and in
       ``signoff sim`` of ``skew`` at tt with 5 samples (commit 15a24a2, schematic) every sample passes the
       code pick. With the long-channel bias mirrors of the delay line and the replica, ``skew`` gives
       4.21 to 25.16 ps on its 20 samples (commit e7e3e8f, schematic). The ``function`` half of
       ``make mismatch-margins`` ran on commits 79a224d and ac6d075 (``doc/runs.md``). Its full-scale
       margins were -3.448 to +0.722 mV, from the top-plate switches' charge injection, and are -0.371 to
       +0.831 mV with one differential top-plate switch, still negative in three samples (pending).
       Its ``convert`` half on commit e7e3e8f keeps the 47.3 MHz residue within 0.49542 to 0.49696 V.
   * - F9
     - moderate
     - The out-of-range release was hand-written transistors in ``spice/core.spice``, which no block
       bench saw.
     - The release is part of ``clock_gen``'s schematic, and the decoder sits in the top cell.
     - ``delay`` and ``oor`` at every corner; LVS of the drawn core in ``signoff/core.toml``.
   * - F10
     - serious
     - One bootstrap device saw up to vin + vdda (about 3 V at fast) across its gate every period.
     - The booster keeps every terminal pair of every bootstrap and MDAC switch device within 1.95 V.
     - ``function`` prints ``max_device_v``, held by the project row ``switch_voltage`` at every corner.
   * - F11
     - serious
     - With the drawn core extracted, in a run outside the project's benches, skew after trim fails at
       every corner, because ``phi1e`` lags the sampling edges beyond the search's codes.
     - Not mended.
     - Pending (``skew-extracted``).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - G1
     - serious
     - Counted in full, the plan's benches came to 390 to 590 CPU-minutes against the 240 budget.
     - Floors at the three corners only, one ngspice process for each command's whole-stage work, and
       the cost of a windowed conversion measured before sizing.
     - The README records the CPU-minutes of each bench and of the whole run.
   * - G2
     - serious
     - The digital-ripple shifts followed a starving current of (vddd - V_GS)/R, and nine conversions
       sampled the 1.3 MHz ripple 46.8° apart.
     - The starving current is proportional to ``vddd``. ``vddd_ripple`` places its judged sampling
       edges at 86.4, 133.2, 180, 226.8 and 273.6° of the ripple, crest and trough within 3.6°.
     - ``digital_ripple`` at every corner, with ``mdac_shift_ps`` beside it.
   * - G3
     - serious
     - The aligned code was 49 at tt, and the comparator front end does not track the ``phi1e``
       replica over the crossings.
     - The delay ahead of ``phi1e`` is set so that code 32 aligns at tt.
     - ``aligned_code`` and ``aligned_code_typical`` in ``signoff/quillo.toml``; the crossed-corner
       run once it is repeated.
   * - G4
     - serious
     - ``phi1e`` moved 28 ps with the code, and an MDAC instant 4.8 ps off costs the whole 2 mV rms
       of ``model_agreement``.
     - As F3.
     - ``mdac_instant_spread`` (2 ps) on ``delay``.
   * - G5
     - serious
     - A floor of a quarter of the limit means nothing for a limit of 0 and too much for a tight one.
     - Each floor is held below a quarter of its figure's margin and below a cap.
     - ``digital_ripple_floor`` and ``digital_ripple_floor_share``, ``analog_ripple_floor``,
       ``delay_floor``, ``mdac_instant_spread_floor``, ``settling_floor_share`` and ``skew_floor``.
   * - G6
     - moderate
     - Reading the MDAC as (vres + D Vref)/4 moves its instant by 1.3 to 1.7 ps when ``D`` changes.
     - The read is vres / (4 (1 - ε)) + D Vref_pins / 4 with the stage's own gain error.
     - ``tests/test_skew.py``.
