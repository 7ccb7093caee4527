// ------------------------------------------------------------------------
// runs.hpp    cold start, tracking and step runs around the logic
// ------------------------------------------------------------------------
#pragma once

#include "params.hpp"
#include "reference.hpp"
#include "simulator.hpp"
#include "verilated_control.hpp"

#include <functional>
#include <string>
#include <vector>

namespace ilcm::model {

// Sequencer states as STATUS.STATE reads them
std::string state_name(int state);

struct PhaseMark {
    double time;          // from reset release
    int    state;
    int    band;
    int    code;
    int    trim;
};

struct ColdResult {
    bool   locked    = false;
    double lock_time = 0.0;   // reset release to LOCK
    std::vector<PhaseMark> phases;
};

// One chip: the Verilated logic, a reference and the simulator. The
// reference's first edge comes at 1 ns and reset is released at 0.1 us.
class Chip {
public:
    static constexpr double first_edge    = 1e-9;
    static constexpr double reset_release = 0.1e-6;
    static constexpr double status_poll   = 0.1e-6;

    Chip(const Params& params, double fref_hz, const RunOptions& options);

    Simulator& sim() { return sim_; }
    Reference& reference() { return reference_; }
    double since_release() const { return sim_.now() - reset_release; }

    int read_state();

    // Runs from reset to LOCK, or to the limit after release.
    ColdResult cold_start(double limit, const std::function<void(const PhaseMark&)>& on_phase);

private:
    VerilatedControl control_;
    Reference        reference_;
    Simulator        sim_;
};

// ------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------
struct LockSweep {
    double worst_time   = 0.0;
    double worst_fref   = 0.0;
    int    worst_state  = 0;
    int    failures     = 0;
    double first_fail_fref  = 0.0;
    int    first_fail_state = -1;
};

LockSweep lock_sweep(const Params& params, const std::vector<double>& frefs, double limit);

struct TrackResult {
    bool   moved       = false;
    double code_time   = 0.0;    // step to the code's first move
    double trim_time   = 0.0;    // step to the trim's first move
    int    code_before = 0;
    int    code_after  = 0;
    bool   locked      = false;
};

// Lane TIE against REF, peak to peak, over a window from now
double tie_peak_to_peak(Chip& chip, double window, int& code_moves);

// Reference frequency step worth a number of codes from the present band
// and code, run until the code first moves
TrackResult track_step(Chip& chip, int codes, double limit);

// Lane phase error on each edge after a reference phase step on the
// first, from rest at a held band and code with injection on
std::vector<double> phase_step(const Params& params, int band, int code, double fref_hz,
                               double step, int cycles);

}  // namespace ilcm::model
