// ------------------------------------------------------------------------
// lock.hpp    lock decision from per-cycle phases
// ------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ilcm::measure {

// One reference cycle k. Phases are in seconds, and a late lane or a tank
// crossing after the pulse centre reads positive.
struct CycleRecord {
    double reference;    // t_ref[k]
    double phase;        // e_k, in (-T_out/2, T_out/2]
    double tank_phase;   // theta_k in (-T_out/4, T_out/4], NaN without a tank
    int    code;         // tracking code, -1 when not read
};

struct LockSettings {
    double fref          = 250e6;
    int    multiple      = 16;
    int    window        = 16;       // last cycles, for the rest after the step
    int    step_cycle    = 4;        // first cycle after the shifted edge
    double step          = 10e-12;   // reference shift, late positive
    double step_margin   = 0.2;      // of step
    double beta          = 0.0;      // injection correction at the lock point
    double ratio_margin  = 0.2;      // of 1 - beta
    double recovery_min  = 0.8;      // of step
    double change_limit  = 0.1e-12;  // last change, a cycle
    double settle_last   = 0.05;     // of step, last settle change
    double settle_total  = 0.10;     // of step, last three settle changes
    int    rest_cycles   = 4;
    bool   has_steepest  = false;
    double steepest      = 0.0;
};

struct LockResult {
    bool   locked;
    bool   settled;
    bool   recovered;
    bool   decays;
    bool   converged;
    double step_applied;            // t_ref[K] - t_ref[K-1] - T_ref
    double step_response;           // e_K - e_(K-1)
    double settle_last_change;
    double settle_movement;
    double phase_before;            // e on the last cycle before K
    double rest_before;             // rest that the settle before K heads for
    double rest_phase;              // mean e over the last rest cycles
    double recovery;                // 1 - |rest_phase - rest_before| / |step|
    double decay_ratio;             // fitted d_(k+1) / d_k after the step, NaN without changes
    double last_change;
    double tank_rest;               // mean theta over the last rest cycles, NaN without a tank
    double rest_offset;             // tank_rest - steepest, NaN when not given
    double frequency_error_ppm;     // lane drift over the window
};

// Locked means three things after the step at cycle K:
// - recovered: the rest over the last rest_cycles lies within
//   (1 - recovery_min) of the step of the rest before K, whereas a
//   free-running clock keeps the whole step. The rest before K is the
//   phase on cycle K - 1 plus what its last change still leaves to come,
//   d r / (1 - r), with r the fitted ratio below, or 1 - beta when that
//   ratio is not below 0.95. A start a few ps from its rest therefore
//   reads the rest that it heads for;
// - decays: the ratio d_(k+1) / d_k of successive changes d_k = e_k -
//   e_(k-1), fitted by least squares over k > K, lies within ratio_margin
//   of 1 - beta, as an injection lock's error does;
// - converged: the last change is below change_limit.
// Pairs of changes that straddle a code change are left out of the fit,
// and the last change is the latest one within a single code.
//
// settled (the three changes before K are small against the step) and the
// tank's rest against its steepest point are reported but not part of the
// decision. Throws when the applied step misses step by more than
// step_margin, or without a beta.
LockResult lock_decision(const std::vector<CycleRecord>& cycles, const LockSettings& settings);

struct RestResult {
    double max_change;              // largest |e_k - e_(k-1)| over the window
    double mean_change;             // signed, a cycle, over the window
    double frequency_error_ppm;
};

// How far a run with no step still moves over its last window of cycles.
RestResult rest_drift(const std::vector<CycleRecord>& cycles, const LockSettings& settings);

}  // namespace ilcm::measure
