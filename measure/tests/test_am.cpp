// ------------------------------------------------------------------------
// test_am.cpp    amplitude modulation of synthetic carriers
// ------------------------------------------------------------------------
#include "am.hpp"
#include "check.hpp"
#include "signals.hpp"

#include <cmath>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

namespace {

const double fref = 250e6;
const double omega = 2.0 * pi * 16.0 * fref;
const double start = 2e-9;
const double stop = start + 16.0 / fref;

double am_of(double depth, unsigned seed)
{
    const std::vector<double> time = uneven_grid(0.0, stop + 1e-9, 1.25e-12, seed);
    const std::vector<double> value = sample(time, [=](double t) {
        return 0.5 * (1.0 + depth * std::sin(2.0 * pi * fref * t + 0.3)) * std::sin(omega * t);
    });
    return am_sideband_dbc(cycle_peaks(time, value, start, stop), fref);
}

}  // namespace

TEST_CASE(am_peaks_of_clean_carrier)
{
    const std::vector<double> time = uneven_grid(0.0, 3e-9, 1.25e-12, 61);
    const std::vector<Peak> peaks
        = cycle_peaks(time, sample(time, [](double t) { return 0.8 * std::sin(omega * t); }),
                      0.1e-9, 2.9e-9);
    CHECK(peaks.size() == 10);
    for (const Peak& peak : peaks) {
        CHECK_NEAR(peak.value, 0.8, 1e-5);
        const double cycles = peak.time * 16.0 * fref - 0.25;
        CHECK_NEAR(cycles - std::round(cycles), 0.0, 1e-3);
    }
}

// 5% of sine AM puts each sideband 20 log10(0.025) below the carrier.
TEST_CASE(am_of_five_percent_sine)
{
    CHECK_NEAR(am_of(0.05, 62), 20.0 * std::log10(0.025), 0.05);
    CHECK_NEAR(am_of(0.05, 63), -32.04, 0.05);
    CHECK(am_of(0.0, 64) < -80.0);
}

TEST_CASE(am_needs_cycles)
{
    const std::vector<double> time = uneven_grid(0.0, 1e-9, 1.25e-12, 65);
    const std::vector<double> value = sample(time, [](double t) { return std::sin(omega * t); });
    CHECK_THROWS(cycle_peaks(time, value, 0.95e-9, 0.99e-9), "no whole cycle");
    CHECK_THROWS(am_sideband_dbc({{0.0, 1.0}}, fref), "needs four cycle peaks");
}
