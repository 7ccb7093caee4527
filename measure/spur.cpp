// ------------------------------------------------------------------------
// spur.cpp    reference sidebands of the output carrier
// ------------------------------------------------------------------------
#include "spur.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace ilcm::measure {

namespace {

constexpr double pi = 3.14159265358979323846;

// Ratios below this are rounding noise, and a finite floor keeps the
// printed figure a number.
constexpr double ratio_floor = 1e-15;

double dbc(double sideband, double carrier)
{
    return 20.0 * std::log10(std::max(sideband / carrier, ratio_floor));
}

}  // namespace

// --- Uniform record -----------------------------------------------------

std::vector<double> resample(const std::vector<double>& time, const std::vector<double>& value,
                             double start, double step, std::size_t count)
{
    if (time.size() != value.size() || time.size() < 2)
        throw MeasureError("resample: time and value must match and hold two samples");
    if (!(step > 0.0) || count == 0)
        throw MeasureError("resample: empty record");

    const double stop = start + step * static_cast<double>(count - 1);
    if (start < time.front() || stop > time.back())
        throw MeasureError("resample: record " + std::to_string(start) + " s to "
                           + std::to_string(stop) + " s lies outside the waveform ("
                           + std::to_string(time.front()) + " s to "
                           + std::to_string(time.back()) + " s)");

    std::vector<double> samples(count);
    std::size_t i = 0;
    for (std::size_t m = 0; m < count; ++m) {
        const double t = start + step * static_cast<double>(m);
        while (i + 2 < time.size() && time[i + 1] < t)
            ++i;
        const double fraction = (t - time[i]) / (time[i + 1] - time[i]);
        samples[m] = value[i] + fraction * (value[i + 1] - value[i]);
    }
    return samples;
}

// --- Single-bin DFT -----------------------------------------------------

std::complex<double> dft_bin(const std::vector<double>& samples, long bin)
{
    const long size = static_cast<long>(samples.size());
    if (size == 0)
        throw MeasureError("dft_bin: no samples");

    // The phase index is reduced modulo the record length so the angle
    // stays exact over long records.
    std::complex<double> sum(0.0, 0.0);
    const long reduced = ((bin % size) + size) % size;
    for (long m = 0; m < size; ++m) {
        const long index = static_cast<long>((static_cast<long long>(reduced) * m) % size);
        const double angle = -2.0 * pi * static_cast<double>(index) / static_cast<double>(size);
        sum += samples[static_cast<std::size_t>(m)] * std::polar(1.0, angle);
    }
    return sum;
}

// --- Sidebands ----------------------------------------------------------

Sidebands reference_spur(const std::vector<double>& time, const std::vector<double>& value,
                         const SpurSettings& settings)
{
    if (!(settings.fref > 0.0) || settings.multiple < 2 || settings.periods < 1
        || settings.points_per_cycle < 4)
        throw MeasureError("spur: bad settings");

    const long carrier_bin = static_cast<long>(settings.multiple) * settings.periods;
    const long count = carrier_bin * settings.points_per_cycle;
    const double record = settings.periods / settings.fref;
    const double step = record / static_cast<double>(count);

    const std::vector<double> samples
        = resample(time, value, settings.start, step, static_cast<std::size_t>(count));

    const double carrier = std::abs(dft_bin(samples, carrier_bin));
    if (!(carrier > 0.0))
        throw MeasureError("spur: no carrier at " + std::to_string(settings.multiple)
                           + " x fref");

    const double low = std::abs(dft_bin(samples, carrier_bin - settings.periods));
    const double high = std::abs(dft_bin(samples, carrier_bin + settings.periods));

    Sidebands result;
    result.low_dbc = dbc(low, carrier);
    result.high_dbc = dbc(high, carrier);
    result.worst_dbc = std::max(result.low_dbc, result.high_dbc);
    return result;
}

}  // namespace ilcm::measure
