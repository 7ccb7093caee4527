// ------------------------------------------------------------------------
// test_crossings.cpp    crossings and mean frequency of known sines
// ------------------------------------------------------------------------
#include "check.hpp"
#include "crossings.hpp"
#include "frequency.hpp"
#include "signals.hpp"

#include <cmath>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

// --- Crossings -----------------------------------------------------------

// 0.1 + 0.8 sin(wt) meets 0.5 rising at wt = pi/6 and falling at 5 pi/6.
TEST_CASE(crossings_of_sine_at_level)
{
    const double frequency = 4e9;
    const double period = 1.0 / frequency;
    const double omega = 2.0 * pi * frequency;
    const std::vector<double> time = uneven_grid(0.0, 10.0 * period, period / 200.0, 11);
    const std::vector<double> value
        = sample(time, [&](double t) { return 0.1 + 0.8 * std::sin(omega * t); });

    const std::vector<double> rising = crossings(time, value, 0.5, Edge::rising, 0.0, 10.0 * period);
    const std::vector<double> falling
        = crossings(time, value, 0.5, Edge::falling, 0.0, 10.0 * period);
    CHECK(rising.size() == 10);
    CHECK(falling.size() == 10);
    for (std::size_t n = 0; n < rising.size() && n < falling.size(); ++n) {
        CHECK_NEAR(rising[n], (n + 1.0 / 12.0) * period, 0.05e-12);
        CHECK_NEAR(falling[n], (n + 5.0 / 12.0) * period, 0.05e-12);
    }
}

TEST_CASE(crossings_kept_inside_window)
{
    const double period = 250e-12;
    const double omega = 2.0 * pi / period;
    const std::vector<double> time = uneven_grid(0.0, 10.0 * period, period / 200.0, 12);
    const std::vector<double> value = sample(time, [&](double t) { return std::sin(omega * t); });

    // rising zero crossings every 250 ps
    const std::vector<double> inside = crossings(time, value, 0.0, Edge::rising, 0.3e-9, 1.1e-9);
    CHECK(inside.size() == 3);
    CHECK_NEAR(inside.front(), 500e-12, 0.01e-12);
    CHECK_NEAR(inside.back(), 1000e-12, 0.01e-12);
}

TEST_CASE(crossings_of_differential_pair)
{
    const double period = 250e-12;
    const std::vector<double> time = uneven_grid(0.0, 4.0 * period, period / 200.0, 13);
    const Waveform wave = lane_wave(time, [&](double t) { return clock_shape(2.0 * pi * t / period - 0.5); });
    const std::vector<double> difference = wave.difference("v(lanep)", "v(lanen)");

    const std::vector<double> rising
        = crossings(time, difference, 0.0, Edge::rising, period / 4.0, 4.0 * period);
    const std::vector<double> falling
        = crossings(time, difference, 0.0, Edge::falling, 0.0, 4.0 * period);
    CHECK(rising.size() == 3);
    CHECK(falling.size() == 4);
    CHECK_NEAR(rising.front(), period * (1.0 + 0.5 / (2.0 * pi)), 0.01e-12);
    CHECK_NEAR(falling.front(), period * (0.5 + 0.5 / (2.0 * pi)), 0.01e-12);
}

TEST_CASE(crossings_on_exact_samples)
{
    const std::vector<double> time{0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0};
    const std::vector<double> value{-1.0, 0.0, 1.0, 0.0, 0.0, -1.0, 0.0, -1.0};

    const std::vector<double> rising = crossings(time, value, 0.0, Edge::rising, 0.0, 7.0);
    const std::vector<double> falling = crossings(time, value, 0.0, Edge::falling, 0.0, 7.0);
    CHECK(rising.size() == 1);
    CHECK(falling.size() == 1);
    CHECK(!rising.empty() && rising[0] == 1.0);
    CHECK(!falling.empty() && falling[0] == 3.0);
}

// --- Frequency -----------------------------------------------------------

TEST_CASE(frequency_of_uneven_sine)
{
    for (double frequency : {4.0e9, 3.9e9, 4.1e9}) {
        const double omega = 2.0 * pi * frequency;
        const std::vector<double> time = uneven_grid(0.0, 20e-9, 1.25e-12, 14);
        const std::vector<double> value
            = sample(time, [&](double t) { return std::sin(omega * t + 0.3); });
        const std::vector<double> rising
            = crossings(time, value, 0.0, Edge::rising, 1e-9, 19e-9);
        CHECK_NEAR(mean_frequency(rising) / frequency - 1.0, 0.0, 1e-6);
    }
}

TEST_CASE(frequency_needs_two_crossings)
{
    CHECK_THROWS(mean_frequency({1e-9}), "needs two crossings");
}
