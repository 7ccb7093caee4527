// ------------------------------------------------------------------------
// test_spur.cpp    reference sidebands of modulated clocks
// ------------------------------------------------------------------------
#include "check.hpp"
#include "signals.hpp"
#include "spur.hpp"

#include <algorithm>
#include <cmath>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

namespace {

const double fref = 250e6;
const double carrier = 16.0 * fref;
const double start = 4e-9;

Sidebands spur_of(const std::function<double(double)>& signal, unsigned seed)
{
    const std::vector<double> time = uneven_grid(0.0, start + 17.0 / fref, 1.25e-12, seed);
    SpurSettings settings;
    settings.fref = fref;
    settings.start = start;
    return reference_spur(time, sample(time, signal), settings);
}

double reference_phase(double t)
{
    return 2.0 * pi * fref * t;
}

}  // namespace

// --- Phase modulation ----------------------------------------------------

// A sawtooth of phi peak to peak has a fundamental of phi / pi, so each
// sideband is phi / (2 pi) of the carrier.
TEST_CASE(spur_of_sawtooth_phase)
{
    const double phi = 0.063;
    const Sidebands spur = spur_of(
        [&](double t) {
            const double ramp = t * fref - std::floor(t * fref) - 0.5;
            return clock_shape(2.0 * pi * carrier * t + phi * ramp);
        },
        21);
    CHECK_NEAR(spur.worst_dbc, -40.0, 0.3);
    CHECK_NEAR(spur.low_dbc, -40.0, 0.3);
    CHECK_NEAR(spur.high_dbc, -40.0, 0.3);
}

TEST_CASE(spur_of_sine_phase)
{
    for (double beta : {0.02, 0.04}) {
        const Sidebands spur = spur_of(
            [&](double t) {
                return clock_shape(2.0 * pi * carrier * t + beta * std::sin(reference_phase(t)));
            },
            22);
        const double expected = 20.0 * std::log10(beta / 2.0);
        CHECK_NEAR(spur.low_dbc, expected, 0.1);
        CHECK_NEAR(spur.high_dbc, expected, 0.1);
    }
}

TEST_CASE(spur_of_clean_clock_is_low)
{
    const Sidebands spur
        = spur_of([&](double t) { return clock_shape(2.0 * pi * carrier * t); }, 23);
    CHECK(spur.worst_dbc < -80.0);
}

// --- Unequal sides -------------------------------------------------------

// With PM of index beta in sin and AM of depth m in cos, the upper side is
// (m + beta) / 2 and the lower |m - beta| / 2.
TEST_CASE(spur_picks_larger_side_both_ways)
{
    const double beta = 0.02;
    for (double depth : {0.01, -0.01}) {
        const Sidebands spur = spur_of(
            [&](double t) {
                const double phase = reference_phase(t);
                return (1.0 + depth * std::cos(phase))
                       * std::sin(2.0 * pi * carrier * t + beta * std::sin(phase));
            },
            24);
        const double upper = 20.0 * std::log10(std::abs(depth + beta) / 2.0);
        const double lower = 20.0 * std::log10(std::abs(depth - beta) / 2.0);
        CHECK_NEAR(spur.high_dbc, upper, 0.2);
        CHECK_NEAR(spur.low_dbc, lower, 0.2);
        CHECK_NEAR(spur.worst_dbc, std::max(upper, lower), 0.2);
    }
}

// --- Limits --------------------------------------------------------------

TEST_CASE(spur_record_outside_waveform_fails)
{
    const std::vector<double> time = uneven_grid(0.0, 40e-9, 1.25e-12, 25);
    SpurSettings settings;
    settings.start = start;
    CHECK_THROWS(reference_spur(time, sample(time, [](double t) { return std::sin(1e10 * t); }),
                                settings),
                 "outside the waveform");
}

TEST_CASE(dft_bin_of_cosine)
{
    std::vector<double> samples(64);
    for (std::size_t m = 0; m < samples.size(); ++m)
        samples[m] = std::cos(2.0 * pi * 5.0 * m / 64.0);
    CHECK_NEAR(std::abs(dft_bin(samples, 5)), 32.0, 1e-12);
    CHECK_NEAR(std::abs(dft_bin(samples, 6)), 0.0, 1e-12);
}
