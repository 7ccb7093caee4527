// ------------------------------------------------------------------------
// am.cpp    amplitude modulation of a differential clock
// ------------------------------------------------------------------------
#include "am.hpp"

#include "crossings.hpp"
#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

namespace ilcm::measure {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ratio_floor = 1e-15;

// Vertex of the parabola through samples i - 1, i, i + 1.
Peak refine(const std::vector<double>& time, const std::vector<double>& value, std::size_t i)
{
    const double t0 = time[i - 1] - time[i];
    const double t2 = time[i + 1] - time[i];
    const double y0 = value[i - 1] - value[i];
    const double y2 = value[i + 1] - value[i];
    const double curvature = (y0 * t2 - y2 * t0) / (t0 * t2 * (t0 - t2));
    const double slope = (y0 - curvature * t0 * t0) / t0;
    if (!(curvature < 0.0))
        return {time[i], value[i]};
    const double offset = std::clamp(-slope / (2.0 * curvature), t0, t2);
    return {time[i] + offset, value[i] + slope * offset + curvature * offset * offset};
}

}  // namespace

Peak largest_between(const std::vector<double>& time, const std::vector<double>& value,
                     double from, double to)
{
    std::size_t i = static_cast<std::size_t>(
        std::upper_bound(time.begin(), time.end(), from) - time.begin());
    std::size_t top = i;
    for (; i < time.size() && time[i] < to; ++i)
        if (value[i] > value[top])
            top = i;
    if (top == 0 || top + 1 >= time.size())
        throw MeasureError("peak: the largest value lies on the waveform's end");
    return refine(time, value, top);
}

std::vector<Peak> cycle_peaks(const std::vector<double>& time, const std::vector<double>& value,
                              double from, double to)
{
    const std::vector<double> rising
        = crossings(time, value, 0.0, Edge::rising, from, time.back());

    std::vector<Peak> peaks;
    for (std::size_t n = 0; n + 1 < rising.size() && rising[n] < to; ++n)
        peaks.push_back(largest_between(time, value, rising[n], rising[n + 1]));
    if (peaks.empty())
        throw MeasureError("am: no whole cycle starts between " + std::to_string(from) + " s and "
                           + std::to_string(to) + " s");
    return peaks;
}

double am_sideband_dbc(const std::vector<Peak>& peaks, double frequency)
{
    if (peaks.size() < 4)
        throw MeasureError("am: needs four cycle peaks, found " + std::to_string(peaks.size()));

    double mean = 0.0;
    for (const Peak& peak : peaks)
        mean += peak.value;
    mean /= static_cast<double>(peaks.size());
    if (!(mean > 0.0))
        throw MeasureError("am: the mean peak amplitude is not positive");

    std::complex<double> sum(0.0, 0.0);
    for (const Peak& peak : peaks)
        sum += (peak.value - mean) * std::polar(1.0, -2.0 * pi * frequency * peak.time);
    const double first = 2.0 * std::abs(sum) / static_cast<double>(peaks.size());
    return 20.0 * std::log10(std::max(first / (2.0 * mean), ratio_floor));
}

}  // namespace ilcm::measure
