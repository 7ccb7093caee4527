// ------------------------------------------------------------------------
// lock.cpp    lock decision from per-cycle phases
// ------------------------------------------------------------------------
#include "lock.hpp"

#include "error.hpp"
#include "phase.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

namespace ilcm::measure {

namespace {

constexpr double not_judged = std::numeric_limits<double>::quiet_NaN();

// A fitted ratio above this is a drift, not a settle.
constexpr double max_settle_ratio = 0.95;

std::string ps(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3f ps", seconds * 1e12);
    return text;
}

void check_settings(const std::vector<CycleRecord>& cycles, const LockSettings& settings)
{
    const int count = static_cast<int>(cycles.size());
    if (!(settings.fref > 0.0) || settings.multiple < 1 || settings.window < 2
        || settings.rest_cycles < 1 || !(settings.change_limit > 0.0))
        throw MeasureError("lock: bad settings");
    if (!(settings.beta > 0.0 && settings.beta < 1.0))
        throw MeasureError("lock: beta must lie between 0 and 1");
    if (settings.step == 0.0)
        throw MeasureError("lock: the step must not be zero");
    if (settings.step_cycle < 4)
        throw MeasureError("lock: the step cycle must leave four settle cycles");
    if (settings.step_cycle + settings.window >= count)
        throw MeasureError("lock: the window of " + std::to_string(settings.window)
                           + " cycles must follow the step cycle "
                           + std::to_string(settings.step_cycle) + " within "
                           + std::to_string(count) + " cycles");
}

// Unwrapped phase change from cycle k - 1 to k.
double change(const std::vector<CycleRecord>& cycles, int k, double period)
{
    return wrap(cycles[k].phase - cycles[k - 1].phase, period);
}

double mean_phase(const std::vector<CycleRecord>& cycles, int first, int last, double period)
{
    std::vector<double> phases;
    for (int k = first; k < last; ++k)
        phases.push_back(cycles[k].phase);
    return circular_mean(phases, period);
}

}  // namespace

LockResult lock_decision(const std::vector<CycleRecord>& cycles, const LockSettings& settings)
{
    check_settings(cycles, settings);
    const int count = static_cast<int>(cycles.size());
    const double reference_period = 1.0 / settings.fref;
    const double period = reference_period / settings.multiple;
    const int step_cycle = settings.step_cycle;
    LockResult result;

    // --- Applied step ----------------------------------------------------

    result.step_applied = cycles[step_cycle].reference - cycles[step_cycle - 1].reference
                          - reference_period;
    if (std::abs(result.step_applied - settings.step) > settings.step_margin * std::abs(settings.step))
        throw MeasureError("lock: the reference step at cycle " + std::to_string(step_cycle)
                           + " is " + ps(result.step_applied) + ", expected "
                           + ps(settings.step));
    result.step_response = change(cycles, step_cycle, period);

    // --- Settle before the step ------------------------------------------

    result.settle_last_change = std::abs(change(cycles, step_cycle - 1, period));
    result.settle_movement = 0.0;
    for (int k = step_cycle - 3; k < step_cycle; ++k)
        result.settle_movement += std::abs(change(cycles, k, period));
    result.settled = result.settle_last_change < settings.settle_last * std::abs(settings.step)
                     && result.settle_movement < settings.settle_total * std::abs(settings.step);

    // --- Decay ratio -----------------------------------------------------

    double product = 0.0;
    double square = 0.0;
    for (int k = step_cycle + 1; k + 1 < count; ++k) {
        if (cycles[k + 1].code != cycles[k - 1].code || cycles[k].code != cycles[k - 1].code)
            continue;
        const double now = change(cycles, k, period);
        product += now * change(cycles, k + 1, period);
        square += now * now;
    }
    result.decay_ratio = square > 0.0 ? product / square : not_judged;
    const double expected = 1.0 - settings.beta;
    result.decays = std::abs(result.decay_ratio - expected) <= settings.ratio_margin * expected;

    // --- Recovery --------------------------------------------------------

    const double ratio = result.decay_ratio > 0.0 && result.decay_ratio < max_settle_ratio
                             ? result.decay_ratio
                             : expected;
    const bool same_code = cycles[step_cycle - 1].code == cycles[step_cycle - 2].code;
    const double to_come
        = same_code ? change(cycles, step_cycle - 1, period) * ratio / (1.0 - ratio) : 0.0;
    result.phase_before = cycles[step_cycle - 1].phase;
    result.rest_before = result.phase_before + to_come;
    result.rest_phase = mean_phase(cycles, count - settings.rest_cycles, count, period);
    result.recovery = 1.0 - std::abs(wrap(result.rest_phase - result.rest_before, period))
                                / std::abs(settings.step);
    result.recovered = result.recovery >= settings.recovery_min;

    // --- Last change -----------------------------------------------------

    int last_inside = count - 1;
    while (last_inside > step_cycle && cycles[last_inside].code != cycles[last_inside - 1].code)
        --last_inside;
    result.last_change = std::abs(change(cycles, last_inside, period));
    result.converged = last_inside > step_cycle && result.last_change < settings.change_limit;

    // --- Tank rest, for information --------------------------------------

    std::vector<double> tank;
    for (int k = count - settings.rest_cycles; k < count; ++k)
        tank.push_back(cycles[k].tank_phase);
    const bool has_tank = std::all_of(tank.begin(), tank.end(),
                                      [](double theta) { return std::isfinite(theta); });
    result.tank_rest = has_tank ? circular_mean(tank, 0.5 * period) : not_judged;
    result.rest_offset = not_judged;
    if (settings.has_steepest) {
        if (!has_tank)
            throw MeasureError("lock: a steepest point needs the tank phase of every rest cycle");
        result.rest_offset = wrap(result.tank_rest - settings.steepest, 0.5 * period);
    }

    // --- Frequency, for information --------------------------------------

    const int first = count - settings.window;
    double drift = 0.0;
    for (int k = first + 1; k < count; ++k)
        drift += change(cycles, k, period);
    const double span = cycles[count - 1].reference - cycles[first].reference;
    result.frequency_error_ppm = -drift / span * 1e6;

    result.locked = result.recovered && result.decays && result.converged;
    return result;
}

RestResult rest_drift(const std::vector<CycleRecord>& cycles, const LockSettings& settings)
{
    const int count = static_cast<int>(cycles.size());
    if (!(settings.fref > 0.0) || settings.multiple < 1 || settings.window < 2
        || settings.window >= count)
        throw MeasureError("rest: the window must be shorter than the run");
    const double period = 1.0 / (settings.fref * settings.multiple);

    RestResult result{0.0, 0.0, 0.0};
    double drift = 0.0;
    for (int k = count - settings.window; k < count; ++k) {
        const double moved = change(cycles, k, period);
        drift += moved;
        result.max_change = std::max(result.max_change, std::abs(moved));
    }
    result.mean_change = drift / settings.window;
    const double span = cycles[count - 1].reference - cycles[count - 1 - settings.window].reference;
    result.frequency_error_ppm = -drift / span * 1e6;
    return result;
}

}  // namespace ilcm::measure
