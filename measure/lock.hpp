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
    int    window        = 16;       // last cycles, judged
    int    step_cycle    = 4;        // first cycle after the shifted edge
    double step          = 10e-12;   // reference shift, late positive
    double step_margin   = 0.2;      // of step
    double change_limit  = 0.05e-12; // last change, a cycle
    double settle_last   = 0.05;     // of step, last settle change
    double settle_total  = 0.10;     // of step, last three settle changes
    int    rest_cycles   = 4;
    double rest_limit    = 15e-12;   // tank rest from the steepest point
    bool   has_steepest  = false;
    double steepest      = 0.0;
};

struct LockResult {
    bool   locked;
    bool   settled;
    bool   shrinking;
    bool   converged;
    bool   near_steepest;           // true when not judged
    double step_applied;            // t_ref[K] - t_ref[K-1] - T_ref
    double step_response;           // e_K - e_(K-1)
    double settle_last_change;
    double settle_movement;
    double last_change;
    double rest_phase;              // mean e over the rest cycles
    double tank_rest;               // mean theta there, NaN without a tank
    double rest_offset;             // tank_rest - steepest, NaN when not judged
    double frequency_error_ppm;     // lane drift over the window
};

// The window's cycles are split where the code changes, and each segment's
// cycle-to-cycle changes |e_k - e_(k-1)| are judged apart. A segment of four
// or more changes shrinks when the mean change over its last half is at most
// three quarters of the mean over its first half, or when every change of
// its last half is below half the change limit, which is the noise floor.
// Shorter segments are not judged. A settling record shrinks by (1 - beta)
// each cycle and passes, and a steady drift keeps its change and fails.
//
// Locked means every judged segment shrinks, the last change of the window
// is below change_limit, and, with a tank phase and a steepest point, the
// tank's rest point lies within rest_limit of the steepest point. The rest
// point is the mean over the last rest_cycles of the last segment.
//
// Throws when the applied step misses step by more than step_margin.
LockResult lock_decision(const std::vector<CycleRecord>& cycles, const LockSettings& settings);

}  // namespace ilcm::measure
