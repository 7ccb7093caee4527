// ------------------------------------------------------------------------
// phase.cpp    per-cycle phase of the lane and the tank
// ------------------------------------------------------------------------
#include "phase.hpp"

#include "error.hpp"
#include "tie.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace ilcm::measure {

double wrap(double x, double period)
{
    return x - period * std::ceil(x / period - 0.5);
}

double circular_mean(const std::vector<double>& phases, double period)
{
    if (phases.empty())
        throw MeasureError("circular_mean: no phases");
    double sum = 0.0;
    for (double p : phases)
        sum += phases.front() + wrap(p - phases.front(), period);
    return wrap(sum / static_cast<double>(phases.size()), period);
}

std::vector<double> pulse_centres(const std::vector<double>& rising,
                                  const std::vector<double>& falling)
{
    std::vector<double> centres;
    std::size_t f = 0;
    for (double r : rising) {
        while (f < falling.size() && falling[f] <= r)
            ++f;
        if (f == falling.size())
            break;
        centres.push_back(0.5 * (r + falling[f]));
    }
    return centres;
}

// --- Lane ---------------------------------------------------------------

std::vector<LanePhase> lane_phases(const std::vector<double>& reference,
                                   const std::vector<double>& rising, double period)
{
    if (reference.size() < 2)
        throw MeasureError("lane phase: needs two reference edges");

    std::vector<LanePhase> result;
    auto edge = std::lower_bound(rising.begin(), rising.end(), reference.front());
    for (std::size_t k = 0; k + 1 < reference.size(); ++k) {
        const auto first = edge;
        std::vector<double> unwrapped;
        for (; edge != rising.end() && *edge < reference[k + 1]; ++edge) {
            const double offset = wrap(*edge - reference[k], period);
            unwrapped.push_back(unwrapped.empty()
                                    ? offset
                                    : unwrapped.front() + wrap(offset - unwrapped.front(), period));
        }
        if (unwrapped.empty())
            throw MeasureError("lane phase: no lane crossing in reference cycle "
                               + std::to_string(k));

        double sum = 0.0;
        for (double u : unwrapped)
            sum += u;
        const std::vector<double> edges(first, edge);
        const double jitter
            = edges.size() < 2 ? 0.0 : peak_to_peak(time_interval_error(edges, 1.0 / period));
        result.push_back({wrap(sum / static_cast<double>(unwrapped.size()), period), jitter});
    }
    return result;
}

std::size_t worst_period(const std::vector<LanePhase>& phases, std::size_t first)
{
    if (first >= phases.size())
        throw MeasureError("jitter: no period in the window");
    std::size_t worst = first;
    for (std::size_t k = first; k < phases.size(); ++k)
        if (phases[k].jitter > phases[worst].jitter)
            worst = k;
    return worst;
}

// --- Tank ---------------------------------------------------------------

std::vector<double> tank_phases(const std::vector<double>& reference,
                                const std::vector<double>& centres,
                                const std::vector<double>& tank_crossings, double period)
{
    if (tank_crossings.empty())
        throw MeasureError("tank phase: no tank crossing");

    std::vector<double> result;
    for (std::size_t k = 0; k + 1 < reference.size(); ++k) {
        const auto pulse = std::lower_bound(centres.begin(), centres.end(), reference[k]);
        if (pulse == centres.end() || *pulse >= reference[k + 1])
            throw MeasureError("tank phase: no INJ pulse in reference cycle " + std::to_string(k));

        const auto after = std::lower_bound(tank_crossings.begin(), tank_crossings.end(), *pulse);
        double nearest = after == tank_crossings.end() ? tank_crossings.back() : *after;
        if (after != tank_crossings.begin() && std::abs(*(after - 1) - *pulse) < std::abs(nearest - *pulse))
            nearest = *(after - 1);
        result.push_back(wrap(nearest - *pulse, 0.5 * period));
    }
    return result;
}

// --- Code ---------------------------------------------------------------

std::vector<int> sample_codes(const std::vector<double>& time,
                              const std::vector<const std::vector<double>*>& bits,
                              double level, const std::vector<double>& reference)
{
    std::vector<int> codes;
    for (double t : reference) {
        if (t < time.front() || t > time.back())
            throw MeasureError("code: reference edge outside the waveform");
        const std::size_t i = static_cast<std::size_t>(
            std::upper_bound(time.begin(), time.end(), t) - time.begin());
        const std::size_t right = std::min(i, time.size() - 1);
        const std::size_t left = right == 0 ? 0 : right - 1;
        const double fraction
            = right == left ? 0.0 : (t - time[left]) / (time[right] - time[left]);

        int code = 0;
        for (const std::vector<double>* bit : bits) {
            const double value = (*bit)[left] + fraction * ((*bit)[right] - (*bit)[left]);
            code = 2 * code + (value > level ? 1 : 0);
        }
        codes.push_back(code);
    }
    return codes;
}

}  // namespace ilcm::measure
