# Phase-domain model of potter-ilcm

## 1. Design

The model is an event-driven C++17 simulator of the multiplier's phase,
built as `build/model/libilcm_model.a` (headers in `model/`) with the
command `build/model/ilcm_model`. It runs the control logic
(`rtl/ilcm_*.sv` without the tracking filter) through Verilator, and every
physical number comes from one parameter file written by the model bench
at a corner. Time advances from event to event. The events are the
reference edges, the CK4 edges (every second reference edge, rising on
every fourth), both edges of D64 and both edges of PCLK (50 MHz). PCLK
runs throughout, as on the chip, because the register block's
synchronisers need it before STATUS can be read. A
reference that stops, returns at another frequency or jumps in phase is
an ordinary list of changes.

The tank carries its phase in output cycles. Between events it advances at
the tuning table's frequency at the band and at the effective code, which
follows CODE with the first-order settle of `dac_tau_ns`. Codes are
interpolated linearly between the table's points, bands never, and the
phase is integrated in closed form through the settle. The bank switches
at once.

At each reference edge the pulse centre is the time origin. theta is the
tank crossing nearest the centre, of either polarity, less the centre, in
output radians wrapped to (-pi/2, pi/2]. With INJEN high the phase jumps by
c + A sin 2(theta - theta0). The samplers read D16I and D16Q at CKS, which
sits at the transfer's stable point plus `pd_offset_ps` plus
(TRIM - 32) times `trim_step_ps` after the centre, on the phase before the
pulse. The new BBI and BBQ reach the logic just after the CK4 edge that
shares the reference edge, so that edge still sees the previous decision.

The divider's count is the tank phase less a shift in half output periods.
D16I rises where the count passes a multiple of 16 cycles, so its edge sits
on a tank crossing, and D16Q is D16I four output periods later. Every POL
change adds one to the shift and every SLIP rising edge adds two, which
moves the outputs later. D64 toggles each time the count passes a multiple
of 32 cycles, and a kick or shift that moves the count back delays its next
edge instead of undoing one. The starting shift (0 to 31) is a parameter of
a run.

The Verilated logic sits behind the `Control` interface (`model/control.hpp`),
which takes pin levels and returns the outputs. `FixedControl` holds band,
code, trim and INJEN for the tests of the physics.

## 2. Parameter file

The file holds one item a line (`key value...`), `#` starts a comment and
blank lines are allowed. Times are in ps unless named otherwise,
frequencies in Hz and phases in output radians. The keys are listed in the
following table.

| Key | Meaning |
|---|---|
| corner | name of the corner |
| fref_hz | the corner's nominal reference |
| tune B C F | free-running frequency at band B and code C, repeated. Every band must reach codes 0 and 63, and F must fall as C rises, as on the circuit. |
| dac_tau_ns | settling time constant of the DAC and knob after a one-code step |
| inj_code | code at which the transfer was fitted |
| inj_c_rad, inj_a_rad, inj_theta0_rad | transfer c + A sin 2(theta - theta0) |
| inj_beta | must agree with 2 A cos(asin(c/A)) within 1% |
| inj_range_low_pct, inj_range_high_pct | lock range below and above the injected frequency |
| inj_dip_pct | amplitude dip at the lock point (read, not used) |
| pd_offset_ps | tank crossing against the stable point at which BBI changes, trim 32, later positive |
| trim_step_ps | CKS trim step |
| div_fmax_hz | divider's highest correct input frequency |
| noise_osc_dbchz F L | core phase noise in its 1/f^2 region, one or more lines |
| noise_osc_corner_hz | 1/f^3 corner of the core |
| noise_inj_fs | rms timing noise of the injection edge, per reference edge |
| noise_dac_vrthz | VFB noise density at the resting code |
| kvfb_hz_per_v | tank frequency against VFB near rest |
| noise_buf_fs | rms jitter added by the buffer |

The noise keys are optional as a group. An unknown key, a missing key, a
number that does not parse, a repeated scalar, a part of the noise group or
a tuning table that does not fall as the code rises stops the reader with the
file, line and key.

## 3. Commands

The command line is given in the following table. Every command exits
non-zero on an error, after printing what it could.

| Command | Output |
|---|---|
| `ilcm_model PARAMS cold [--fref-hz F] [--state S] [--seed N] [--trace FILE]` | One line a phase with its time after reset release, band, code and trim, then lock_us and the rest codes. `--seed` adds seeded noise, `--trace` writes `time_us band code trim phase_error_ps` for every reference edge. |
| `ilcm_model PARAMS figures` | Every figure of section 4, one `name = value` a line |
| `ilcm_model PARAMS step --band B --code C --step-ps P --cycles N [--fref-hz F]` | `cycle error_ps` for N edges after a reference step of P ps on cycle 0, from rest at a held code with injection on |

The sequencer's phase is read from STATUS.STATE over APB every 0.1 us, so
the times of the phase lines are good to 0.1 us. The LOCK line and lock_us
take the LOCK pin itself. The phase error of the trace and of `step` is the
tank crossing nearest the pulse centre less the centre, before the pulse,
so a late lane reads positive and a reference step of +P ps first reads -P.

## 4. Figures

Every figure is a model figure. They are defined in the following table.

| Figure | Definition |
|---|---|
| lock_us | reset release to LOCK, worst over 0.975, 1 and 1.025 times fref_hz and the 32 divider starting states. A start with no LOCK within 200 us prints 200 and lock_failures. |
| lock_worst_fref_mhz, lock_worst_state | the worst case, or the first start with no LOCK |
| rj_ps | estimate, 10 kHz to 100 MHz, reference excluded (section 5) |
| rj_osc_ps, rj_inj_ps, rj_dac_ps, rj_buf_ps | each source's share |
| div_margin_pct | 100 (div_fmax_hz / highest tuning frequency - 1) |
| pd_offset_ps, pd_offset_signed_ps | the file's offset, magnitude and sign |
| lock_range_pct | the smaller side of the file's lock range |
| rest_band, rest_code, rest_trim | at LOCK after the cold start at fref_hz, state 0 |
| tie_pp_ps, tie_code_moves | lane TIE against REF, peak to peak over 10 us after that LOCK, noiseless, and the code moves in the window |
| track_bw_mhz | 1 / (2 pi t), with t from a reference frequency step worth two codes, made 2 us after the TIE window, to the code's first move |
| track_code_us, track_trim_us | t, and the time to the trim's first move |

A step of one code does not move the code, because the dead zone after
LOCK is as wide as the phase shift of one code (`doc/notes/model-track-dead-zone.md`),
so the tracking figure uses two.

## 5. Random jitter

The estimate adds four sources in power. The core's phase noise,
2 h / f^2 (1 + f_c / f) with h averaged over the given points, and the DAC's
frequency noise (noise_dac_vrthz times kvfb_hz_per_v) both pass the
injection's high-pass |1 - z^-1|^2 / |1 - (1 - beta) z^-1|^2, with z on
the unit circle at the reference period. The injection edge's white timing
noise passes the low-pass beta^2 / |1 - (1 - beta) z^-1|^2. The buffer's
jitter is added as it is. beta is the file's inj_beta. A file with no noise
lines makes `figures` fail. With `--seed`, a run adds the core's and the
DAC's white frequency noise as a phase random walk, the edge noise to each
pulse and the buffer's to the lane. The 1/f^3 part is left out of the
seeded runs.

## 6. Results on the test files

The files in `tests/cases/model/` are test inputs, not model bench
results. typical, slow and fast are made up by `make_params.sh`, with the
circuit's sense: band 0 is the fastest band and a higher code a slower
core. Their transfers are given in the following table.

| File | beta | c/A | pd_offset | code step | lock range, smaller side |
|---|---|---|---|---|---|
| typical | 0.200 | 0.02 | 3.4 ps | 0.036% | 0.0975% |
| slow | 0.120 | 0.30 | 24 ps | 0.033% | 0.0438% |
| fast | 0.250 | -0.30 | -5 ps | 0.045% | 0.0912% |

osc_tt, osc_ss and osc_ff carry the oscillator bench's tuning at tt, ss
and ff (benches/osc.sh, schematic), written from its log by
`make_osc_params.sh`, and every other line of typical. So their cold
starts test ilcm_ctrl against the circuit's own bands and codes, and
their noise, divider and injection figures are typical's.

These starts apply the CKS trim at trim_step_ps. The trim is not built,
so on the circuit as it stands calibration rails and no start locks.

The cold starts at divider state 0 are given in the following table
(`ilcm_model FILE cold --fref-hz F`, model, noiseless, LOCK time from
reset release with band, code and trim at LOCK).

| File | 243.75 MHz | 250 MHz | 256.25 MHz |
|---|---|---|---|
| typical | 36.2 us, 10 33 29 | 37.1 us, 8 22 30 | 26.9 us, 5 42 27 |
| slow | 37.4 us, 7 38 20 | 40.0 us, 5 26 21 | 35.6 us, 3 16 23 |
| fast | 40.0 us, 13 28 35 | 31.6 us, 11 19 36 | 30.7 us, 8 35 35 |
| osc_tt | 35.6 us, 9 23 31 | 32.9 us, 6 38 29 | 33.7 us, 4 34 31 |
| osc_ss | 35.5 us, 4 15 32 | 35.1 us, 2 17 31 | 44.0 us, 0 26 31 |
| osc_ff | 30.3 us, 15 36 33 | 36.6 us, 12 37 30 | 28.5 us, 10 24 31 |

`figures` on each file is given in the following table (model). lock_us
is the worst of 96 starts (3 references, 32 divider states), and every
start locked.

| File | lock_us | at | rj_ps | osc | inj | dac | buf | div_margin_pct | tie_pp_ps | track_bw_mhz |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 40.94 | 250 MHz, state 8 | 0.125 | 0.085 | 0.049 | 0.049 | 0.060 | 54.81 | 0.435 | 0.158 |
| slow | 41.65 | 250 MHz, state 17 | 0.146 | 0.112 | 0.038 | 0.063 | 0.060 | 31.56 | 0.900 | 0.138 |
| fast | 41.71 | 243.75 MHz, state 19 | 0.120 | 0.076 | 0.056 | 0.044 | 0.060 | 67.48 | 0.107 | 0.271 |
| osc_tt | 35.59 | 243.75 MHz, state 0 | as typical | | | | | 55.70 | 1.133 | 0.166 |
| osc_ss | 45.39 | 256.25 MHz, state 3 | as typical | | | | | 64.49 | 0.164 | 0.166 |
| osc_ff | 36.83 | 250 MHz, state 5 | as typical | | | | | 47.65 | 0.522 | 0.157 |

Most starts take longer than the 31.8 us start-up budget because
acquisition waits 256 quiet CK4 cycles (4.1 us) before it ends
(`doc/notes/model-acquisition-time.md`). At ss on 256.25 MHz, where 16
fref lies in band 0, the band search also needs a fifth window on band 0,
so that start passes the 40 us row.

## 7. Tests

`make test-model` runs the tests in `model/tests/` on the files in
`tests/cases/model/`. They are listed in the following table.

| Test | Checks |
|---|---|
| params_* | reading, interpolation, and a message naming file, line and key for a missing, garbled, incomplete, repeated, unknown or non-monotonic file |
| phase_step_decays_geometrically | a 0.2 ps reference step decays as (1 - beta)^n within 0.1% of the step over 40 edges |
| frequency_offset_leaves_the_sawtooth | a 0.03% offset leaves a TIE of 2 pi 16 df / fout peak to peak within 1% |
| code_step_settles_with_dac_tau, code_settle_crosses_table_segments | the frequency after one time constant and the phase against a fine numeric integration |
| divider_* | POL by one state, SLIP by two, D16Q four cycles after D16I, D64 edges |
| sampler_* | a core 1 ps early reads BBI = 1 and 1 ps late reads 0, at pd_offset_ps from the stable point |
| reference_stops_returns_and_jumps | edge times through a stop, a return at 243.75 MHz and a 10 ps jump |
| jitter_*, *_noise_* | the shares add in power, the low-pass and high-pass against closed forms, and seeded noise against the discrete lock's variance within 5% |
| cold_start_locks_at_* | every made-up file at 243.75, 250 and 256.25 MHz reaches LOCK within 31.8 us |
| cold_start_on_the_circuit_tuning_locks_at_* | osc_tt, osc_ss and osc_ff at 250, 256.25 and 243.75 MHz reach LOCK and FLAGS.CALERR stays clear |
| cold_start_on_the_circuit_tuning_within_40_us | the same starts reach LOCK within the 40 us row |
| lor_clears_lock_when_the_reference_stops | LOCK and INJEN fall with LOR within 12 D64 periods |
| reference_returns_at_another_frequency_and_relocks | a stop of 2 us at 243.75 MHz and a return at 250 MHz relock within 31.8 us |

The three cold-start tests on the made-up files, the return test and the
40 us test on the circuit's tuning fail on the start-up times of section 6
and are listed misses (`model/tests/misses.txt`). The whole suite takes
about 0.2 s of CPU.
