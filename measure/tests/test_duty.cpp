// ------------------------------------------------------------------------
// test_duty.cpp    duty cycle of offset sines
// ------------------------------------------------------------------------
#include "check.hpp"
#include "crossings.hpp"
#include "duty.hpp"
#include "signals.hpp"

#include <cmath>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

// sin(wt) - sin(pi (0.5 - d)) is positive for a fraction d of each period.
TEST_CASE(duty_of_offset_sine)
{
    const double period = 250e-12;
    for (double duty : {0.45, 0.55}) {
        const double offset = std::sin(pi * (0.5 - duty));
        const std::vector<double> time = uneven_grid(0.0, 5e-9, 1.25e-12, 31);
        const Waveform wave = lane_wave(
            time, [&](double t) { return 0.4 * (std::sin(2.0 * pi * t / period) - offset); });
        const std::vector<double> difference = wave.difference("v(lanep)", "v(lanen)");

        const std::vector<double> rising
            = crossings(time, difference, 0.0, Edge::rising, 0.1e-9, 4.9e-9);
        const std::vector<double> falling
            = crossings(time, difference, 0.0, Edge::falling, 0.1e-9, 4.9e-9);
        CHECK_NEAR(duty_cycle_pct(rising, falling), 100.0 * duty, 0.01);
    }
}

TEST_CASE(duty_needs_whole_period)
{
    CHECK_THROWS(duty_cycle_pct({1e-9}, {1.1e-9}), "one whole period");
    CHECK_THROWS(duty_cycle_pct({1e-9, 2e-9}, {2.5e-9}), "no falling crossing");
}
