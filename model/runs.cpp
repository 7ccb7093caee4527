// ------------------------------------------------------------------------
// runs.cpp    cold start, tracking and step runs around the logic
// ------------------------------------------------------------------------
#include "runs.hpp"

#include "error.hpp"
#include "injection.hpp"

#include <algorithm>
#include <cmath>

namespace ilcm::model {

namespace {

constexpr std::uint8_t status_address = 0x04;
constexpr int          locked_state   = 5;

RunOptions with_state(int state)
{
    RunOptions options;
    options.divider_state = state;
    return options;
}

}  // namespace

std::string state_name(int state)
{
    static const char* const names[] = {"start", "band search", "acquisition", "ALIGN",
                                        "calibration", "LOCK", "free-run", "bypass",
                                        "hold", "error", "no reference"};
    if (state >= 0 && state < static_cast<int>(sizeof names / sizeof names[0]))
        return names[state];
    return "state " + std::to_string(state);
}

// ------------------------------------------------------------------------
// Chip
// ------------------------------------------------------------------------
Chip::Chip(const Params& params, double fref_hz, const RunOptions& options)
    : reference_(fref_hz, first_edge), sim_(params, control_, reference_, options)
{
}

int Chip::read_state()
{
    return static_cast<int>((sim_.apb_read(status_address) >> 4) & 0xF);
}

ColdResult Chip::cold_start(double limit, const std::function<void(const PhaseMark&)>& on_phase)
{
    sim_.run_until(reset_release);
    sim_.set_reset(false);

    ColdResult result;
    int last_state = -1;
    const double end = reset_release + limit;
    auto mark = [&](int state, double time) {
        const ControlOutputs& outputs = sim_.outputs();
        const PhaseMark phase{time, state, outputs.band, outputs.code, outputs.trim};
        result.phases.push_back(phase);
        if (on_phase)
            on_phase(phase);
        last_state = state;
    };

    // STATUS is read every poll interval for the phase lines. Its state
    // lags the pins by a few PCLK cycles, so the LOCK line takes the pin.
    double next_poll = sim_.now();
    while (sim_.now() < end) {
        if (sim_.now() >= next_poll) {
            const int state = read_state();
            if (state != last_state)
                mark(state, since_release());
            next_poll += status_poll;
        }
        const bool locked = sim_.outputs().lock
                         || sim_.run_until([this] { return sim_.outputs().lock; },
                                           std::min(next_poll, end));
        if (locked) {
            result.locked = true;
            result.lock_time = sim_.lock_rise() - reset_release;
            if (last_state != locked_state)
                mark(locked_state, result.lock_time);
            break;
        }
    }
    return result;
}

// ------------------------------------------------------------------------
// Lock time over reference frequencies and divider states
// ------------------------------------------------------------------------
LockSweep lock_sweep(const Params& params, const std::vector<double>& frefs, double limit)
{
    LockSweep sweep;
    for (double fref : frefs) {
        for (int state = 0; state < lock_states; ++state) {
            Chip chip(params, fref, with_state(state));
            const ColdResult result = chip.cold_start(limit, {});
            if (!result.locked) {
                if (sweep.failures == 0) {
                    sweep.first_fail_fref = fref;
                    sweep.first_fail_state = state;
                }
                ++sweep.failures;
                continue;
            }
            if (result.lock_time > sweep.worst_time) {
                sweep.worst_time = result.lock_time;
                sweep.worst_fref = fref;
                sweep.worst_state = state;
            }
        }
    }
    return sweep;
}

// ------------------------------------------------------------------------
// After LOCK
// ------------------------------------------------------------------------
double tie_peak_to_peak(Chip& chip, double window, int& code_moves)
{
    Simulator& sim = chip.sim();
    double low = 0.0;
    double high = 0.0;
    bool any = false;
    int last_code = sim.outputs().code;
    code_moves = 0;
    sim.on_edge = [&](const EdgeRecord& edge) {
        for (double lane : {edge.lane_before, edge.lane_after}) {
            low = any ? std::min(low, lane) : lane;
            high = any ? std::max(high, lane) : lane;
            any = true;
        }
        if (edge.code != last_code)
            ++code_moves;
        last_code = edge.code;
    };
    sim.run_until(sim.now() + window);
    sim.on_edge = nullptr;
    if (!any)
        throw ModelError("tie: no reference edge in the window");
    return high - low;
}

TrackResult track_step(Chip& chip, int codes, double limit)
{
    Simulator& sim = chip.sim();
    const Params& params = sim.params();
    TrackResult result;
    result.code_before = sim.outputs().code;
    const int band = sim.outputs().band;
    const int trim_before = sim.outputs().trim;
    const int target = std::clamp(result.code_before + codes, 0, code_count - 1);
    if (target == result.code_before)
        throw ModelError("track: no room for a code step from code "
                         + std::to_string(result.code_before));
    const double frequency_step = params.tune.frequency(band, target)
                                - params.tune.frequency(band, result.code_before);

    Reference& reference = chip.reference();
    const double start = sim.now();
    reference.add({start, reference.frequency() + frequency_step / 16.0});

    bool trim_seen = false;
    result.moved = sim.run_until(
        [&] {
            if (!trim_seen && sim.outputs().trim != trim_before) {
                trim_seen = true;
                result.trim_time = sim.now() - start;
            }
            return sim.outputs().code != result.code_before;
        },
        start + limit);
    result.code_time = sim.now() - start;
    result.code_after = sim.outputs().code;
    result.locked = sim.outputs().lock;
    return result;
}

// ------------------------------------------------------------------------
// Phase step at a held code
// ------------------------------------------------------------------------
std::vector<double> phase_step(const Params& params, int band, int code, double fref_hz,
                               double step, int cycles)
{
    if (cycles < 1)
        throw ModelError("step: at least one cycle");
    ControlOutputs held;
    held.band = band;
    held.code = code;
    held.injen = true;
    FixedControl control(held);

    // start on the transfer's stable point and let any frequency error settle
    const double first = 1e-9;
    const double f = params.tune.frequency(band, code);
    RunOptions options;
    options.tank_phase = 100.0 - Injection(params).stable_point() / (2.0 * 3.14159265358979323846)
                       - f * first;
    Reference reference(fref_hz, first);
    Simulator sim(params, control, reference, options);

    const int settle = 4000;
    std::vector<double> lane;
    sim.on_edge = [&](const EdgeRecord& edge) { lane.push_back(edge.lane_before); };
    sim.run_until([&] { return static_cast<int>(lane.size()) >= settle; }, 1.0);
    const auto tail = lane.end() - 32;
    const auto [low, high] = std::minmax_element(tail, lane.end());
    if (*high - *low > 1e-15)
        throw ModelError("step: band " + std::to_string(band) + " code " + std::to_string(code)
                         + " does not come to rest at " + std::to_string(fref_hz)
                         + " Hz (outside the lock range)");
    const double rest = lane.back();

    // shift the next edge
    reference.add({sim.now(), fref_hz, step});
    lane.clear();
    sim.run_until([&] { return static_cast<int>(lane.size()) >= cycles; }, 1.0);
    for (double& value : lane)
        value -= rest;
    return lane;
}

}  // namespace ilcm::model
