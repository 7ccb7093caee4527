// ------------------------------------------------------------------------
// lock.hpp    per-cycle phase error and lock decision
// ------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ilcm::measure {

struct LockSettings {
    double fref                = 250e6;
    double t0                  = 0.0;      // first reference rising edge
    int    multiple            = 16;
    int    cycles              = 32;       // reference cycles in the run
    int    window              = 16;       // last cycles, judged
    double initial_error       = 30e-12;
    double settle_fraction     = 0.1;      // of initial_error
    double frequency_tolerance = 100e-6;
};

struct LockResult {
    bool                locked;
    double              frequency;             // lane clock over the window
    double              frequency_error_ppm;
    double              rest_phase;            // mean e_k over the window
    double              phase_spread;          // largest |e_k - rest_phase| there
    std::vector<double> phase_error;           // e_k, NaN for a cycle without edges
    double              window_begin;          // window on the lane clock, starting
    double              window_end;            // half an output period early
};

// e_k is the mean over cycle k's crossings of t - t_k - j / (multiple fref),
// wrapped into (-T_out/2, T_out/2]. A late clock gives a positive e_k.
LockResult lock_decision(const std::vector<double>& rising, const LockSettings& settings);

}  // namespace ilcm::measure
