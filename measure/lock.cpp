// ------------------------------------------------------------------------
// lock.cpp    per-cycle phase error and lock decision
// ------------------------------------------------------------------------
#include "lock.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace ilcm::measure {

namespace {

constexpr double pi = 3.14159265358979323846;

double wrap(double x, double period)
{
    return x - period * std::ceil(x / period - 0.5);
}

long floor_divide(long a, long b)
{
    const long q = a / b;
    return (a % b != 0 && (a < 0) != (b < 0)) ? q - 1 : q;
}

}  // namespace

LockResult lock_decision(const std::vector<double>& rising, const LockSettings& settings)
{
    if (!(settings.fref > 0.0) || settings.multiple < 1 || settings.window < 2
        || settings.cycles < settings.window || !(settings.initial_error > 0.0))
        throw MeasureError("lock: bad settings");

    const double reference_period = 1.0 / settings.fref;
    const double period = reference_period / settings.multiple;
    const int first_cycle = settings.cycles - settings.window;
    const double window_start = settings.t0 + first_cycle * reference_period;
    const double window_stop = settings.t0 + settings.cycles * reference_period;

    // --- Phase of the window ---------------------------------------------

    // Each crossing is given to the nearest ideal edge of a grid shifted by
    // the window's circular mean phase. Cycle borders then fall half a
    // period from the edges, so jitter can't move an edge across one, and
    // a phase near +/-T_out/2 does not split the average. A rest phase past
    // T_out/2 reads as an early clock, and each cycle then takes the last
    // edge of the cycle before it.
    double sum_sin = 0.0;
    double sum_cos = 0.0;
    for (double t : rising) {
        if (t < window_start || t >= window_stop)
            continue;
        const double u = (t - settings.t0) / period;
        const double angle = 2.0 * pi * (u - std::floor(u));
        sum_sin += std::sin(angle);
        sum_cos += std::cos(angle);
    }
    if (sum_sin == 0.0 && sum_cos == 0.0)
        throw MeasureError("lock: no rising crossing in the last "
                           + std::to_string(settings.window) + " reference cycles");
    const double centre = wrap(std::atan2(sum_sin, sum_cos) / (2.0 * pi) * period, period);

    // --- Phase error per cycle -------------------------------------------

    std::vector<double> sum(settings.cycles, 0.0);
    std::vector<int> count(settings.cycles, 0);
    std::vector<double> window_edges;
    std::vector<long> window_cycle;
    for (double t : rising) {
        const long n = static_cast<long>(std::floor((t - settings.t0 - centre) / period + 0.5));
        const long k = floor_divide(n, settings.multiple);
        if (k < 0 || k >= settings.cycles)
            continue;
        sum[k] += t - settings.t0 - static_cast<double>(n) * period;
        ++count[k];
        if (k >= first_cycle) {
            window_edges.push_back(t);
            window_cycle.push_back(k);
        }
    }

    const std::size_t expected = static_cast<std::size_t>(settings.multiple) * settings.window;
    if (window_edges.size() < expected)
        throw MeasureError("lock: " + std::to_string(window_edges.size())
                           + " rising crossings in the last " + std::to_string(settings.window)
                           + " reference cycles, expected " + std::to_string(expected));

    std::vector<double> unwrapped(settings.cycles, std::numeric_limits<double>::quiet_NaN());
    for (int k = 0; k < settings.cycles; ++k) {
        if (count[k] > 0)
            unwrapped[k] = sum[k] / count[k];
        else if (k >= first_cycle)
            throw MeasureError("lock: no rising crossing in reference cycle " + std::to_string(k));
    }

    // --- Rest point and spread -------------------------------------------

    LockResult result;
    double rest = 0.0;
    for (int k = first_cycle; k < settings.cycles; ++k)
        rest += unwrapped[k];
    rest /= settings.window;

    result.phase_spread = 0.0;
    for (int k = first_cycle; k < settings.cycles; ++k)
        result.phase_spread = std::max(result.phase_spread, std::abs(unwrapped[k] - rest));
    result.rest_phase = wrap(rest, period);

    result.phase_error.resize(settings.cycles);
    for (int k = 0; k < settings.cycles; ++k)
        result.phase_error[k] = count[k] > 0 ? wrap(unwrapped[k], period) : unwrapped[k];

    // --- Frequency -------------------------------------------------------

    // From the first edge of the window's first cycle to the first edge of
    // its last cycle, a whole number of reference periods, so the sawtooth
    // left by the injection in lock cancels out.
    std::size_t last = 0;
    while (last < window_edges.size() && window_cycle[last] < settings.cycles - 1)
        ++last;
    if (last == 0 || last == window_edges.size())
        throw MeasureError("lock: the window's first or last cycle holds no crossing");

    result.frequency = static_cast<double>(last) / (window_edges[last] - window_edges.front());
    result.frequency_error_ppm = (result.frequency * period - 1.0) * 1e6;

    // --- Decision --------------------------------------------------------

    const bool on_frequency
        = std::abs(result.frequency_error_ppm) <= settings.frequency_tolerance * 1e6;
    const bool settled
        = result.phase_spread <= settings.settle_fraction * settings.initial_error;
    result.locked = on_frequency && settled;

    result.window_begin = settings.t0 + centre - 0.5 * period + first_cycle * reference_period;
    result.window_end = settings.t0 + centre - 0.5 * period + settings.cycles * reference_period;
    return result;
}

}  // namespace ilcm::measure
