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
     - Acquisition is built in ``ilcm_acquire``. The model tests start
       cold at 243.75, 250 and 256.25 MHz on made-up parameter files and
       lock in every case, in 33.2 to 40.9 us (model), over the 31.8 us
       budget (listed misses). The logic bench is not built yet.
   * - DR4
     - /64 counted on CK4 reads the beat, not the count.
     - Serious
     - The counter runs on D64 with a synchronised window.
     - ``ilcm_band_count`` counts D64 in its own domain, tested by
       ``rtl/tb/ilcm_band_count_tb.sv``. The logic bench cases at 0.83 to
       1.17 times CK4 are not built yet.
   * - DR5
     - There are 32 lock states and ALIGN ran once.
     - Serious
     - ALIGN steps POL and SLIP until BBI toggles, and runs again after a
       mode change, a band hop, a reference return or 64 one-sided
       decisions. POL and SLIP exist in ``ilcm_div``.
     - ``benches/div.sp`` prints the shift of one POL toggle and one SLIP
       pulse. Until the sequencer exists, the loop bench picks the lock
       state itself (section 4 of the datasheet). ALIGN is built in
       ``ilcm_align``, and the model tests start from divider states 0 to
       31 through the cold starts. The logic bench is not built yet.
   * - DR6
     - Logic clocked by the reference cannot see the reference go away.
     - Serious
     - Loss-of-reference detection on D64, registers on PCLK, asynchronous
       reset assertion.
     - ``rtl/tb/ilcm_lor_tb.sv`` (CK4 stopped high and low, then returned)
       and the Icarus reset test ``rtl/tb/ilcm_ctrl_reset_tb.sv`` (no
       unknown output with CK4 running, stuck low and stuck high). The
       model test of a reference stopped while locked sees LOCK fall with
       LOR. The logic bench is not built yet.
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
     - Built in ``ilcm_seq`` and ``ilcm_code``. The model test of a
       reference returning at another frequency relocks in 37.2 us (model,
       made-up parameters, over the 31.8 us budget, a listed miss).
   * - R2
     - D16I has a falling edge eight output periods from the rising one, so
       BBI can toggle in two of the 32 states, and the wrong one inverts
       the tracking sign.
     - Serious
     - ALIGN accepts only the state in which BBQ shows the rising edge,
       tries tracking in both neighbours and keeps the one that dithers.
     - Built in ``ilcm_align``. The model's lock sweep starts from all 32
       divider states. The forced residue of both signs is not a case
       yet (pending key ``model``).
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
     - The model's rj sums the core through the injection's high-pass, the
       injection edge through its low-pass, the DAC and the buffer. Its
       noise lines come from made-up files until the model bench is built.
   * - R5
     - With the reference stopped, CK4 stops, so LOCK stays high and
       bypass cannot be left for free-run.
     - Serious
     - Clear LOCK asynchronously on LOR, and drive BYP and INJEN from logic
       clocked without the reference (PCLK or D64).
     - LOR clears LOCK asynchronously in ``ilcm_ctrl``, and BYP and the
       injection permission leave flops on PCLK (``ilcm_regs``). The logic
       bench case of free-run entered from bypass is not built yet.

4. Review of the first cut
==========================

The first transistor-level cut was read as a designer reads it, with short
runs of the divider bench, DC runs of the injection switch and the
measurement command on made-up waveforms, and the tt loop was run again.
The findings and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The lock decision took the phase spread about the window's own mean
       and allowed 100 ppm, so a clean clock 42 ppm off with no injection
       read locked.
     - Serious
     - The decision of the plan: over the last 16 cycles, between code
       changes, the phase change per cycle shrinks and ends below
       0.05 ps, and the tank's rest point lies within 15 ps of the
       injection transfer's steepest point. The applied step must be seen
       on the first cycle.
     - Known-answer cases in ``measure/tests/test_lock.cpp`` (42 ppm clean
       clock, a core 16 ppm beyond its lock range, a slow slip, beta 0.15
       after a 10 ps step, a settled lock with one code of dither). The
       loop bench at tt, ss and ff. Clean clocks within a few ppm still
       read locked under this decision, which G1 and H5 replace
       (sections 7 and 8).
   * - F2
     - dj was one peak-to-peak over 16 reference periods, so drift and
       settling counted as jitter.
     - Serious
     - dj is the peak-to-peak TIE within each reference period against the
       ideal 16 fref grid from that period's reference edge, the worst
       period of the window.
     - ``measure/tests/test_phase.cpp``: a 42 ppm clock with no sawtooth
       gives 0.16 ps (its drift across one period), a 4 ps sawtooth gives
       4 ps, and the worst period is picked in both orders.
   * - F3
     - The injection switch sat at threshold at the crossing (its gate
       drive was a PMOS Vsg against an LVT NMOS threshold) and conducted
       near the peaks, so c nearly equalled A at ss and beta fell to 0.07.
     - Serious
     - The centre tap is a diode-connected LVT NMOS from VDD, so the
       switch's gate drive at the crossing is that diode's own Vgs at the
       core's current density. The switch shares the diode's p-well, held
       below the troughs. The gate pulse is narrowed and flat-topped so
       that the gate sets a 55 to 75 ps window (``doc/notes/inj-design.md``).
     - ``benches/inject.sh`` fits c, A, beta, the lock range and the dip
       from 16 or more injection phases at tt, ss and ff, with the
       project's own rows inj_beta, inj_c_over_a, inj_dip and inj_window.
   * - F4
     - CKS did not track D16I: 3.0 ps apart at ss on the divider bench
       alone, unequal loads at the top level, and a replica gate with
       channel and body at the rails.
     - Serious
     - The replica switch's channel sits on CT and its body on the core's
       p-well. D16I and CKS carry equal loads at the top level, and the
       divider's replica path is driven at the tank's amplitude.
     - ``benches/div.sp`` prints the CKS offset at every corner: -3.3 ps
       (tt), -10.3 ps (ss), +1.8 ps (ff), so tracking is still open
       (``doc/notes/div-cks-tracking.md``). The loop bench prints toff_ps,
       the tank phase where BBI changes against the transfer's lock point,
       3.2 ps at tt.
       Scratch decks of the whole top level at tt put the detector's rest
       within about 1 ps of the lock point once the replica's coupling
       starts at its running level, which the loop bench now does
       (``doc/notes/loop-detector-offset.md``). The replica's input
       reaches 1.95 V once settled and 2.26 V at power-up, which is not
       mended yet.
       Open. In the CI run of the revision with the held operating point
       D16I rests 12.7 ps before CKS at ss, beyond the 10 ps step, so the
       ss loop gives no figure. The fix is now the self-calibrating
       detector of G2 (section 7), and the case stands as lock_corners and
       detector_mismatch in ``signoff/pending``.
   * - F5
     - Every operating point of the DAC needed gmin stepping, the whole
       deck had none at ff, and the step was 0.0385 to 0.0423% without
       BAND scaling.
     - Serious
     - A defined state for each of the DAC's loops, one string end on a
       low-impedance node, and the string current scaled by BAND.
     - ``benches/dac.sp`` fails unless the operating point is reached by a
       direct .op, which holds at tt, ss and ff. The string is regraded
       for the re-centred core, with the lower half's span following the
       resistor corner and about 50% more span at band 15 than at band 0.
       ``signoff sim`` of the osc bench (schematic) reads code_step 0.0436,
       0.0428 and 0.0475% and fine_span 1.081, 1.027 and 1.023% at tt, ss
       and ff, against 0.070 to 0.078% before. code_step, a stretch row,
       stays missed (``doc/notes/dac-step-recentred.md``). The loop and
       injection decks solve the DAC, the core and the divider as part
       decks first and hold the whole deck's operating point at their
       levels, so the ff tuning runs read within 0.025% of the operating
       point (``doc/notes/loop-ff-op.md``), and the ff loop locks in the
       CI run.
   * - F6
     - POL switched the /2's clock asynchronously (a runt of about 122 ps)
       and SLIP passed one minimum TSPC stage and moved D16I by two output
       periods.
     - Serious
     - POL is retimed to a known phase of the /2, SLIP passes two
       synchronising stages and moves D16I by one output period.
     - ``benches/divstep.sp``: POL both ways at 8 tank phases and SLIP 8
       times. At tt every step is right once the divider has started, at
       ff all 32 states are reached with POL steps of 76 to 158 ps, and at
       ss the steps are wrong. Open (``doc/notes/div-pol-retime.md``), and
       listed as div_steps in ``signoff/pending``.
   * - F7
     - The loop bench did not check that D16I, CKS and BBI toggle or that
       the step was applied, ``ilcm_measure freq`` passed a waveform that
       ended early, and osc.sh read measures without presetting them.
     - Serious
     - The loop bench fails on a missing edge, on a step not within 20%,
       and on a settle that has not converged. ``freq`` fails on a window
       the waveform does not cover. osc.sh presets every measure.
     - ``measure/tests/test_cli.cpp`` (a window the waveform does not
       cover, a missing reference edge, lane crossing or INJ pulse), and the
       loop bench's own checks, which stopped the first tt run on a BBI with
       no edge (``doc/notes/loop-code-search.md``).
   * - F8
     - At 1.07 to 1.45 V differential peak the knob's switch nodes swung
       below ground and the knob switch's gate saw 2.1 V.
     - Serious
     - Amplitude near 1.0 V and the knob's switch nodes near 0.5 V.
     - The osc bench prints the largest oxide voltage and the most forward
       junction at tt, ss and ff (project rows osc_oxide and osc_junction),
       1.90 V and 0.26 V at worst (ff). The amplitude is 0.73 to 1.18 V
       differential peak over the bands and corners.
   * - F9
     - The tracking filter's bench checked inequalities, so the filter at
       half its loop gain passed.
     - Serious
     - The bench checks exact codes after a known number of CK4 cycles.
     - ``rtl/tb/ilcm_track_tb.sv`` in ``make test``. Copies of the filter
       that step on 8 and on 32 net votes instead of 16 were run against it
       and both fail.
   * - F10
     - The divider bench's speed search failed a point on purpose without
       declaring it, so its run was void under signoff.
     - Serious
     - The measures of the search that may fail are declared (may_fail).
     - ``signoff sim signoff/ilcm.toml div`` at tt, ss and ff.
   * - F11
     - The pulse width followed the constant-gm current, 85 to 172 ps over
       corners and crossings.
     - Serious
     - Planned: a width current that mixes the constant-gm current with one
       that falls with temperature. Not built, because both attempts at the
       second leg had no operating point (``doc/notes/inj-width-current.md``).
     - Open. ``benches/inject.sh`` prints the width at every corner (project
       row inj_width, 106.9 to 109.9 ps at tt, ss and ff). ``make
       crossings`` gives a gate pulse of 76.5 to 153.1 ps over the
       crossings (``doc/crossings.md``, schematic), listed under crossings
       in ``signoff/pending`` and carried on as G6 (section 7).
   * - F12
     - The coil's halves were not coupled, so the common-mode inductance
       was 1.25 nH instead of about 0.31 nH.
     - Minor
     - The halves are coupled with k = 0.6.
     - ``benches/inject.sh`` prints the CT ripple.
   * - F13
     - The loop deck needed reltol=5e-4 chgtol=1e-16, because the transient
       stopped at the injection switch's p-well junction.
     - Minor
     - The p-well is held at 0.7 CT, below the troughs. The kit's
       p-well to deep n-well diode still stalled every transient (about 15
       Newton iterations a point) while reverse-biased by 0.8 V or more, so
       it is held at its 71 fF bias capacitance and the injection bench
       checks its reverse bias (``doc/notes/inj-pwell-diode.md``).
     - The injection bench and the loop run at default tolerances.
   * - F14
     - Figures without a bench: beta of 0.36 and 0.07 came from runs that
       no bench kept.
     - Minor
     - The injection bench is the figure source, and each pending reason
       quotes its run's own figure.
     - ``signoff/pending``.
   * - F15
     - The tt loop did not finish within its 40 minutes on a shared machine.
       The deck needed more than 30 CPU minutes.
     - Serious
     - The loop bench starts the reference on the free-running tank at the
       transfer's lock point, so the settle is six cycles instead of a
       pull-in, tunes the band at 50 steps a cycle and the code at 200, and
       runs at default tolerances. CI prints each bench's CPU time.
     - ``benches/cpu_time.sh`` after every CI run. See
       ``doc/notes/loop-cpu.md`` for what the 32 measured cycles cost. The
       CI run of the revision with the accumulator filter and the held
       operating point spent 13,555 s of CPU in the loop bench over three
       corners (41 reference cycles each, with the part decks of the held
       operating point), and ``make test`` took 86 minutes on 8 cores. The
       CI run of the revision with the new lock decision spent 6,000 s
       there (about 33 CPU minutes a corner) and took 38 minutes, which is
       still above 20 CPU minutes a corner. It is carried on as G7
       (section 7).
   * - F16
     - The tt loop was still pulling in when its step was applied, and
       still crept at the end while the code stepped one way.
     - Serious
     - A stronger and more even correction, a settle that is checked
       before the step, and the decision of F1. The tracking filter steps
       on 16 net votes of BBI, one vote a CK4 cycle, so 64 reference
       cycles pass between steps. The phase needs about 30 to settle after
       a step at ss, and the former 16-cycle frame stepped again on votes
       taken while the phase still moved (``doc/notes/loop-lock-attempts.md``).
     - The loop bench prints the phase against the reference for every
       cycle, settle included, and fails when the settle has not
       converged before the step. It prints the filter's votes on every
       cycle and steps the reference towards the sampler's decision point,
       so that BBI must change. ``rtl/tb/ilcm_track_tb.sv`` checks the
       filter's exact codes.
   * - F17
     - ilcm_ctrl took higher BAND or CODE as faster; both lower the
       frequency, so every cold start ended in CALERR.
     - Serious
     - Search, acquisition and calibration follow the circuit's sense.
     - Model cold starts on the oscillator bench's tuning, tt, ss, ff.
   * - F18
     - The documents gave lock times with a working trim; TRIM is not
       built, so every cold start ends in CALERR.
     - Minor
     - The register map, pending and model document say so.
     - The CODES.TRIM row, pending lock_time and detector_trim.

5. Review of the revised plan
=============================

The revised injection and detector budgets were read again and worked by
hand. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AR1
     - At beta 0.45, toff 2 ps and one code of dither the spur and dj
       budgets did not close, and c was counted twice.
     - Serious
     - c counts once, as the part of toff that no replica follows. beta at
       most 0.3 and toff at most 1.5 ps give 0.057 rad of drift.
     - The injection bench's beta row and the loop's rest point against
       the transfer's lock point, at every corner.
   * - AR2
     - A pulse near half a period cannot give a quarter-period window set
       by the gate.
     - Serious
     - The window is budgeted at 55 to 75 ps with the swing included and
       the gate pulse is shaped to it. The pulse is about 80 ps wide at
       half height instead of half a period.
     - ``benches/inject.sh``, row inj_window.
   * - AR3
     - A switch much stronger than the tank's admittance, holding the tank
       for the whole pulse, fails at any size.
     - Serious
     - Not used.
     - No test needed.
   * - AR4
     - The first revised lock decision misjudged both ways.
     - Serious
     - A 10 ps step, convergence judged between code changes, and the
       rest point within 15 ps of the steepest point.
     - ``measure/tests/test_lock.cpp``.
   * - AR5
     - Codes from 50 steps a cycle start the core fast, since trapezoidal
       integration reads up to 0.13% low.
     - Serious
     - Every run that sets a code uses 200 steps a cycle. Band runs at 50
       steps a cycle correct their reading by (2 pi / 50)^2 / 12.
     - The loop bench's tuning runs. At tt band 7 code 32 read 4002.2 MHz
       at 50 steps and 4008.5 MHz at 200 steps a cycle.

6. Review of the injection and detector redesign
================================================

The redesign of the injection path and the detector
(``doc/notes/inj-design.md``) was given, with the specification alone, to
a reviewer who had no part in it. It worked cases by hand and with small
runs of the diode and switch under ideal drives. The findings are listed in
the following table, with what the build did about each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status and run
   * - R1
     - With CT one LVT Vgs below VDD, the drains leave 0.7 to 1.7 V at 1.0 V
       of swing: troughs of 0.57 V at tt and 0.40 V at ss and -40 C, peaks
       of 1.74 V at ff and 105 C. The supply alone moves CT by 176 mV.
     - Serious
     - Regulate CT near 1.2 V and take the switch's gate level from a
       replica rail above VDD, with a driver whose devices stay under
       1.95 V.
     - Open. The injection bench measures troughs of 0.60 to 0.63 V at tt,
       ss and ff on the built core, so the 0.7 V floor is missed. The
       regulated tap and the boosted gate are not built.
   * - R2
     - The width current's resistor spread moves the pulse width by +15 to
       +33% and -15 to -28% over the resistor corners, and a 2-bit trim
       that the logic cannot set does not mend it.
     - Serious
     - Servo the width to a time the part already has, or a 4-bit trim
       set from an on-chip measurement.
     - Partly. The built width is 106.9 to 109.9 ps at tt, ss and ff
       (row inj_width met), because the chain's stages track the current.
       The temperature-flat current and the trim are not built, and the
       gate pulse runs from 76.5 to 153.1 ps over the crossings
       (``doc/crossings.md``).
   * - R3
     - At +10% of width the window reaches 76 to 77 ps and the dip 10.2% at
       ss, so no typical width meets both limits.
     - Serious
     - Hold the width within about 8% and make the switch's overdrive
       independent of the corner.
     - Open. With the built core the conductance has one lobe at each
       drain trough, the window read at half its peak is 18.6 to 36.5 ps
       (row inj_window missed), and the dip is 1.0 to 5.3% at tt and ss.
   * - R4
     - The detector budget does not close at 1.5 ps: the estimated terms
       take 1.0 to 1.3 ps before the divider replica, the sampler and
       mismatch.
     - Serious
     - Build the background-measured CKS delay trim now, match the centre
       chain's sources in one array, calibrate the sampler offset.
     - Open. CKS0 sits +0.7 ps (tt), +1.8 ps (ss) and +3.2 ps (ff) from
       the pulse centre on the inj bench, and the divider's CKS offset is
       -3.3 ps (tt), -10.3 ps (ss) and +1.8 ps (ff) on the div bench. No
       trim is built. The loop bench prints toff_ps at every corner.
   * - R5
     - A 12 to 16 mV threshold offset between the centre-tap diode and the
       switch takes beta below 0.15 at ff and 105 C.
     - Serious
     - Raise the switch's overdrive and run mismatch before the sizes are
       fixed.
     - Open. Mismatch of the injection path is not run.
   * - R6
     - The drain to p-well junction reaches 0.3 V forward at 1.14 V of
       swing at ss and -40 C.
     - Minor
     - Take the p-well from 0.65 CT, or limit the amplitude.
     - The injection bench measures 0.13 V at tt and ss (row inj_junction
       met). The p-well stays at 0.7 CT.

7. Review of the redesigned injection path
==========================================

The revision with the redesigned injection path, the vote accumulator
filter and the held operating point was read across its blocks, with the
waveforms of its CI run at tt, ss and ff and further loop runs. The
findings are listed in the following table. Where a fix is not built yet,
the test named is the one that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Made-up clean lane clocks with no injection, behind a reference
       stepped by 10 ps, read locked at 0, -2 and +5 ppm, because the
       decision never asks the lane to follow the step.
     - Serious
     - After the step the lane recovers at least 80% of it, the ratio of
       successive changes lies within 20% of 1 - beta, and the last change
       is below 0.1 ps a cycle.
     - ``measure/tests/test_lock.cpp``: clean clocks at 0, +/-5, +/-42 and
       +/-100 ppm and a core 16 ppm beyond its lock range read unlocked,
       locks at beta 0.10, 0.15 and 0.30 read locked, a lock judged at
       twice its beta reads unlocked, and a lock started 3 ps from its
       rest at beta 0.124 reads locked. The recovery is judged against the
       rest that the settle before the step heads for
       (``doc/notes/loop-lock-decision.md``). In the loop bench's
       32-cycle runs at tt and ss (``signoff sim``, schematic) tt reads
       locked (recovery 0.85, decay ratio 0.825 against 0.802) and ss
       unlocked, with a recovery of 0.41, because its rest still creeps
       by 0.07 ps a cycle (G9).
   * - G2
     - The loop bench judges lock at the code where its tuning runs find
       the frequency null, while a chip rests where BBI dithers: 3.4 ps
       (tt), -4.2 ps (ff) and about 24 ps (ss) from the transfer's zero.
       At ss one code of dither leaves the 0.043% lock range.
     - Serious
     - The detector calibrates itself with gated decisions and a CKS delay
       trim (TRIM[5:0]), and the loop starts from the model's resting
       state.
     - Open. The detector bench's toff after calibration at tt, ss and ff,
       over 10 mismatch seeds and at REF duties of 45% and 55%, and the
       loop at ss from that state (detector_mismatch and lock_corners in
       ``signoff/pending``).
   * - G3
     - One code moves the locked phase by about 6.7 ps (tt), 8.2 ps (ff)
       and 10.7 ps or more (ss). A code that toggles every 64 to 80 cycles
       is a square wander near 2 MHz that neither dj, the spur nor rj
       sees.
     - Serious
     - After LOCK the code is frozen and moves only when the trim has left
       its value at LOCK by more than one code's phase.
     - Open. The model's TIE against REF over 10 us after LOCK, a project
       row of 3 ps peak to peak. The model is not built.
   * - G4
     - CKS0 reaches the divider replica through 80 fF into 300 kohm
       (29 ns), so CKS follows REF's duty (about 0.7 ps per 1% by
       estimate) and its history. After a REF stop the first edge reached
       2.26 V with 0.46 V of forward junction bias. The loop bench hides
       this with a bench source that holds CKS0 at its running mean until
       the first edge.
     - Serious
     - A DC-coupled replica input or a CKS0 pulse of fixed width, and no
       bench element on any node of the IP.
     - Open. A draft of the short bench (CKS against the INJ centre at
       REF duties of 45, 50 and 55% and after REF stops for 1 us, with
       oxide and junction figures on the path) read the AC-coupled path
       at tt and ss: CKS moved by 9.7 ps (tt) and 2.5 ps (ss) over the
       three duties and by 122.5 ps and 151.5 ps on the first edges after
       the stop, with 2.26 V and 2.15 V of oxide and 0.46 V and 0.44 V of
       forward junction bias. At ff its transient did not converge. A
       DC-coupled replica input is being sized and is not built, so the
       bench and its rows are not in CI yet, and the loop bench still
       holds CKS0 at its running mean until the first edge (cks_path in
       ``signoff/pending``). The loop bench also starts the tank with a
       10 fC kick across it in its first 120 ps, which stands for the
       noise that starts a real oscillator.
   * - G5
     - The injection transfer is fitted at code 32, and the loop rests
       elsewhere. c/A is -0.021 at code 32 and -0.125 at code 42 (tt), and
       -0.323 at code 32 and -0.412 at code 39 (ff).
     - Minor
     - The model takes the transfer at the resting code or interpolates
       it over the code. The fit's residual stays printed, with a bound of
       0.15 of A.
     - Open. The injection bench at the resting code, and the model.
   * - G6
     - The gate pulse, CKS and the amplitude follow the constant-gm
       current at the crossings. The pulse is 76 to 80 ps at the hot
       crossings with low R and C and 152 to 153 ps at the cold ones, the
       fit fails at ss_cold and ff_rchigh, and beta is 0.085 to 0.126
       with c/A 0.47 to 0.48 hot.
     - Minor
     - A width that follows the tank period (a replica chain or a trim set
       by the logic) and a regulated amplitude, with each crossing the
       design meets kept as a row.
     - Open. ``make crossings`` (``doc/crossings.md``), listed under
       crossings in ``signoff/pending``.
   * - G7
     - CI took 86 to 90 minutes on 8 cores and 307 CPU minutes, 172 of
       them in the loop bench (per corner 61 minutes for 41 reference
       cycles, 10 for tuning runs and 7 for a second injection fit).
     - Minor
     - The loop bench runs the specification's form (32 reference cycles
       from the model's resting state), profiled by block, within
       45 CPU minutes a corner. CI stays within 300 CPU minutes and
       60 minutes on 8 cores.
     - The loop bench runs 32 reference cycles, with the step on the
       fifth edge and spur and dj over the last 16. Its runs at tt and ss
       (``signoff sim``, schematic, seven other simulations on the
       machine) took 1,506 and 1,512 CPU seconds of ngspice analysis,
       about 25 minutes a corner, 1,200 s of it in the 32 cycles at
       11 ms a time point. ``.ci/run`` prints each bench's CPU time and
       share (``benches/cpu_time.sh``). ``benches/profile.sh`` gives the
       deck's cost a time point by block: the divider with its samplers
       is the largest share, then the DAC (``doc/notes/loop-cpu.md``).
       The whole CI run is reported in the README.
   * - G8
     - ngspice lowercases the deck, so the co-simulation library's path is
       lost in a checkout whose path holds a capital. The log says "Unable
       to open input file" and the transient runs about 45 CPU minutes
       with no reference before the bench fails.
     - Minor
     - The library is named relative to the folder where ngspice runs,
       and the bench stops as soon as the log reports that it did not
       load.
     - The loop bench at tt from a clone under /tmp/CapsCheck/Potter-ILCM
       loaded its bench logic, and a deck naming a missing library printed
       the message that the bench watches for
       (``doc/notes/loop-cosim-path.md``).
   * - G9
     - At ss the lane's rest creeps by about 0.03 ps a cycle from the step
       to the end of the run, one way, and the settle had not converged.
       At tt the creep is 0.005 ps a cycle. A node with a time constant of
       a microsecond or more still moves from the held operating point.
     - Serious
     - Find the node from the slow nodes' drift over a run with no step,
       and start from its settled value.
     - Open. ``make rest`` runs the loop with no step at tt, ss and ff
       and prints the slow nodes. In the 32-cycle form the lane still
       moves by up to 0.050 ps (tt), 0.298 ps (ss) and 0.044 ps (ff) a
       cycle over the last 16 cycles, against 0.01 ps. Free runs show
       two coupled slow states, the gate bias with the tail (33 ns) and
       the knob's switch nodes (hundreds of ns), which the swing's
       start-up disturbs at once. Three starts from settled values were
       tried and none reached rest (``doc/notes/loop-rest.md``), so the
       row stays open (loop_rest in ``signoff/pending``).

8. Review of the calibration plan
=================================

The rewritten detector calibration and lock decision were worked by hand
against the specification. The findings are listed in the following table.
The frequency loop now steps the code on the difference of two trim
registers, one set after one free window and one after two, which gives
the drift's size and not only its sign. Only the lock decision of H5 is
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - A time-based dead zone still toggles the code. A two-window
       decision resolves 0.25 ps of drift, finer than the half code
       (0.67 ps) that a frozen code leaves, so it lets go after every
       window, and each toggle moves the rest by 6.7 to 10.7 ps.
     - Serious
     - No gates after LOCK, a slow trim loop on the ordinary decisions,
       and a dead zone in size (the trim's move from its value at LOCK
       against one code's phase).
     - Open. The model's TIE against REF over 10 us after LOCK.
   * - H2
     - The trim lags each code step, whose target moves by
       (1/beta + 4) codes of drift, 12 ps at tt. The code toggles between
       one and two codes low, the drift peaks at 2.67 ps (-39.4 dBc), and
       at ss the swing and the 24 ps offset filled a +/-32 ps trim.
     - Serious
     - Feed the trim forward on each code step, wait for two-sided trim
       decisions before the next frequency decision, and a +/-64 ps trim.
     - Open. The model's calibration cases and the detector bench.
   * - H3
     - At one gate in 32 windows, ALIGN and tracking hold 11 gates in
       6 us, and a 24 ps offset alone needs about 15 us of trim decisions,
       so reset to LOCK passes 40 us.
     - Serious
     - Gates every four windows before LOCK, and a six-gate binary search
       for the trim.
     - Open. The model's lock_us at every corner and reference end
       (lock_time in ``signoff/pending``).
   * - H4
     - Eight free periods exceed the gap to the unstable point above 0.8
       of the lock range at tt and 0.92 at ss, so a two-window gate near
       the edge slips the core. After a half-period slip the trim rails
       and its decisions balance, so nothing re-acquires.
     - Serious
     - No two-window gate while the one-window decisions are one-sided,
       acquisition to within half the lock range, and loss of lock from
       the aligned quadrant of (BBI, BBQ) or a railed trim.
     - Open. Logic bench cases around the model.
   * - H5
     - The decision rejects a calibrated lock at ss. Its 0.05 ps limit on
       the last change needs beta of 0.113 or more after 26 cycles, half a
       code towards the small side drops the local slope to 0.106, and one
       code puts the rest 20 ps from the steepest point.
     - Serious
     - The phase error is applied from the model's resting state, with
       the recovery, decay ratio and last-change tests of G1, which are
       built.
     - A made-up record at beta 0.10 in ``measure/tests/test_lock.cpp``
       reads locked. The loop bench runs 32 cycles with the step on the
       fifth edge, since the bench's own prediction of the rest is not
       good to 2 ps until the model exists, and judges the recovery
       against the rest that the four cycles before the step head for.
