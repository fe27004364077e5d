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
     - The ripple benches build fine time steps in a window around each sampling instant in their
       control sections, and print the same figure from two undisturbed runs whose windows differ by
       half a step.
     - ``vdda_ripple_floor`` (project row ``analog_ripple_floor``, at most 0.05 mVpp) and
       ``vddd_ripple`` (``digital_ripple_floor``, at most 2 ps, and ``digital_ripple_floor_share``, at
       most a quarter of the margin). ``skew`` prints ``skew_floor_ps``.
