# ilcm_ctrl: BAND and CODE moved the wrong way, so no cold start locked

## 1. Cause

On the circuit each BAND bit adds bank capacitance and a higher CODE raises
VFB, which turns the knob switch on and adds feedback capacitance. So band
0 is the fastest band and a higher code a slower core: the oscillator
bench at tt gives 4.367 GHz at band 0 code 0, 4.267 GHz at band 0 code 63
and 3.707 GHz at band 15 code 0 (benches/osc.sh, schematic). ilcm_ctrl was
written the other way round. The band search looked for the highest band
that counted below target as if a higher band were faster, acquisition
loaded a lower code for a fast core, and calibration and the locked trim
loop stepped the code up for a slow core. The register map said the same,
and the model's tuning reader refused a band whose frequency fell with
the code, so a table measured on the circuit could not be loaded. The
logic testbenches and the model tests used made-up counts and tuning
files with the logic's sense, and the loop bench tracks with its own
ilcm_track, so no run closed ilcm_ctrl around the circuit's tuning.

## 2. Failing case

The model (model, noiseless, divider state 0) with the oscillator bench's
tuning at the corner (tests/cases/model/osc_tt, osc_ss and osc_ff, written
by make_osc_params.sh from the bench's logs, every other line from the
made-up typical.params), a cold start at the corner's reference, before
the fix:

| Corner | fref | 16 fref lies in | Result |
|---|---|---|---|
| tt | 250 MHz | band 6 | band search ends on band 15, error state at 18.15 us |
| ss | 256.25 MHz | band 0 | band search ends on band 15, error state at 17.75 us |
| ff | 243.75 MHz | band 15 | band search ends on band 0, error state at 22.95 us |

The tests cold_start_on_the_circuit_tuning_locks_at_tt, _ss and _ff
(model/tests/test_logic.cpp) failed on each, with FLAGS.CALERR set.

## 3. Fix

The logic follows the circuit. ilcm_band_search keeps a band's bit when
the band counts at or above target, so it finds the highest band that is
not slow and then keeps the nearer of it and the band above. A slowest
band that still counts fast, or a fastest band that still counts slow,
is judged railed beyond two counts. ilcm_acquire loads a higher code for
a fast core. ilcm_calib steps the code down when X2 lies above X1 and,
after LOCK, when the trim has moved later than its value at LOCK by more
than the dead zone; the trim's feed-forward follows the core's change as
before. ilcm_code's band hop needs no change, since a band step up and a
code step up both lower the frequency. The model's reader now wants the
frequency to fall as the code rises, and make_params.sh writes the
made-up files that way. The register map states the circuit's sense.

The testbenches of the band search, acquisition and calibration model
the circuit's sense. The calibration cases were mirrored about their
start code, so each runs the same physics as before, and their trims,
gate counts and cycle counts are the same as before the change.

## 4. Runs after the fix

The same three starts lock: tt in 32.9 us on band 6 code 38, ss in
44.0 us on band 0 code 26 and ff in 30.3 us on band 15 code 36 (model).
`ilcm_model FILE figures` locks all 96 starts of each osc file (243.75,
250 and 256.25 MHz, 32 divider states), worst 35.6 us at tt, 45.4 us at ss
and 36.8 us at ff. The ss start on 256.25 MHz is over the 40 us row: the
band search needs a fifth window on band 0 (20.7 us in all) and
acquisition takes two passes and the 256-cycle quiet wait (17.5 us). It
stays a listed miss (cold_start_on_the_circuit_tuning_within_40_us).
make test-ctrl, lint-ctrl and synth-ctrl pass (3,109 cells, no latches).

## 5. Found on the way

A calibration start that is fast by 1.6 codes at beta 0.12 and 24 ps of
offset ends one code from the nearest (code 21 for a null at 20.4) with
the trim 5 steps from its rest, in the old logic with the old testbench
model as in the new one mirrored. The testbench's ss case starts slow, so
it does not show it. The case was run outside the repository and is not
mended here.
