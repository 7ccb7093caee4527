=====================================
potter-ilcm design review findings
=====================================

1. Scope
========

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases through the plan by hand, and each finding
below comes with its failing case. A second reading of the plan added the
cases of section 3. The tables give the project's fix and the test or run
that covers each finding. Where that test belongs to a part that is not
built yet, the table says so, and the part stands in ``signoff/pending``.

2. First review
===============

The findings of the first review and their fixes are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - CKS copied only the divider delay. The injected crossing sits about
       100 ps later, after the NAND, the driver and half the pulse, so the
       tracking loop would rest far past its stable point and run the code
       to a rail.
     - Serious
     - CKS0 leaves ``ilcm_inj`` through half the same delay, the same NAND
       and a driver with the switch-gate load, then passes a replica of the
       divider path in ``ilcm_div``.
     - ``benches/inj.sp`` (CKS0 against the pulse centre) and
       ``benches/div.sp`` (CKS delay against the D16I delay), tt, ss and
       ff. The detector-offset row ``pd_offset`` belongs to the model bench,
       which is not built yet.
   * - DR2
     - A conduction window of half a period gives no first-order injection
       kick, so the lock range collapses and each pulse removes much of the
       amplitude.
     - Serious
     - The gate pulse stays 110 to 130 ps wide, and the switch threshold
       against CT with the pulse edges makes the conduction window near a
       quarter period.
     - ``benches/inj.sp`` prints the pulse width, 119 to 122 ps at tt, ss
       and ff. A first cut of 142 ps pulled the core 0.25% without lock in
       the loop run (``doc/notes/loop-swaps.md``). Private injection runs
       on the core gave beta 0.36 at tt but only 0.07 at ss, so the case
       still holds at ss. The injection transfer bench (kick, beta, lock
       range, dip) belongs to the model bench, not built yet.
   * - DR3
     - Band search leaves up to 1% of error, outside the lock range, and the
       bang-bang loop cannot pull in a slipping core.
     - Serious
     - Rotational frequency acquisition on the two samplers before
       injection. Both samplers are built (BBI and BBQ).
     - Model cold start and the logic bench, not built yet.
   * - DR4
     - /64 counted on CK4 reads the beat, not the count.
     - Serious
     - The counter runs on D64 with a synchronised window.
     - Logic bench cases, not built yet. D64 is an output of ``ilcm_div``.
   * - DR5
     - There are 32 lock states and ALIGN ran once.
     - Serious
     - ALIGN steps POL and SLIP until BBI toggles, and runs again after a
       mode change, a band hop, a reference return or 64 one-sided
       decisions. POL and SLIP exist in ``ilcm_div``.
     - ``benches/div.sp`` prints the shift of one POL toggle and one SLIP
       pulse. Until the sequencer exists, the loop bench picks the lock
       state itself (section 4 of the datasheet). Model cases not built yet.
   * - DR6
     - Logic clocked by the reference cannot see the reference go away.
     - Serious
     - Loss-of-reference detection on D64, registers on PCLK, asynchronous
       reset assertion.
     - Logic bench and Icarus reset test, not built yet. The tracking
       filter resets asynchronously (``rtl/tb/ilcm_track_tb.sv``).
   * - DR7
     - The string DAC reached only part of the knob at ff cold, with steps
       near 0.1%.
     - Serious
     - String ends from a replica of the knob switch, graded segments,
       current scaled with BAND.
     - Oscillator bench through the DAC codes (``fine_span``,
       ``band_overlap``, ``code_step``) at tt, ss and ff.
   * - DR8
     - The start-up margin was about 1 at the knob's low end.
     - Serious
     - Cb about 180 fF counted with all its parts, fixed Cf about 180 fF,
       section to about 540 fF, so k is 0.5 or more.
     - ``start_margin`` of the oscillator bench at tt, ss and ff.
   * - DR9
     - A PMOS current source over the NMOS tail left CT undefined.
     - Minor
     - Diode-connected PMOS from VDD to CT.
     - The oscillator bench prints CT at every corner.
   * - DR10
     - A held code drifts with temperature in hold mode.
     - Minor
     - The replica-referenced string of DR7.
     - Held-code run at -40 and 105 C as a make target, not built yet.
   * - DR11
     - CI time was estimated at 30 to 104 minutes on 8 cores.
     - Minor
     - Benches start from settled states, sweeps run in one ngspice
       process, the loop run measures only what it needs.
     - ``.ci/run`` prints the CPU time of every bench.

3. Second review
================

The cases of the second reading and their status are listed in the
following table. None of them could be simulated yet, because each one
concerns a part that is still listed as not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - R1
     - After a reference return at another frequency, or a band hop, the
       frozen codes can lie far outside the lock range, and ALIGN alone
       lets the core slip for ever.
     - Serious
     - After a reference return, a mode change or lost lock, the sequencer
       repeats band search and frequency acquisition with injection off
       before ALIGN. A band hop loads the code that keeps the frequency.
     - Not built yet. The rule stands in the sequencer's pending row, with
       a model case of 243.75 MHz to 250 MHz.
   * - R2
     - D16I has a falling edge eight output periods from the rising one, so
       BBI can toggle in two of the 32 states, and the wrong one inverts
       the tracking sign.
     - Serious
     - ALIGN accepts only the state in which BBQ shows the rising edge,
       tries tracking in both neighbours and keeps the one that dithers.
     - Not built yet. The rule stands in the sequencer's pending row, with
       all 32 starting states and both residue signs as model cases.
   * - R3
     - Local mismatch between the CKS replica and the D16I path is not
       budgeted. About 6 ps of offset gives 3.7 ps of deterministic jitter
       and a spur near -36.6 dBc.
     - Serious
     - A fixed-seed mismatch run of the detector offset, and a CKS delay
       trim if sizing cannot hold the offset within about 3 ps.
     - Still open and listed. With 20 fixed-seed mismatch samples at tt,
       the sampler's decision offset has a sigma of 0.77 ps
       (``benches/samp.sp``) and the CKS0 offset of the pulse generator a
       sigma of 1.9 ps (``benches/inj.sp``), so the 2 ps budget is spent
       before the divider replica is counted. The replica path's mismatch
       needs the detector-offset bench of the model.
   * - R4
     - The random-jitter estimate counted only the oscillator, while the
       receiver, delay, NAND and driver set the injection instant and
       reach the lane one for one.
     - Serious
     - Add the injection path's jitter through the injection low-pass, and
       the DAC and buffer contributions, to the rj estimate.
     - Not built yet. The rule stands in the model's pending row.
   * - R5
     - With the reference stopped, CK4 stops, so LOCK stays high and
       bypass cannot be left for free-run.
     - Serious
     - Clear LOCK asynchronously on LOR, and drive BYP and INJEN from logic
       clocked without the reference (PCLK or D64).
     - Not built yet. The rule stands in the sequencer's pending row, with
       a logic bench case.
