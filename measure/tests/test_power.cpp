// ------------------------------------------------------------------------
// test_power.cpp    supply power on an uneven grid
// ------------------------------------------------------------------------
#include "check.hpp"
#include "power.hpp"
#include "signals.hpp"

using namespace ilcm::measure;
using namespace ilcm::measure::test;

TEST_CASE(power_of_constant_current)
{
    const std::vector<double> time = uneven_grid(0.0, 10e-9, 7e-12, 41);
    const std::vector<double> current = sample(time, [](double) { return -5e-3; });
    CHECK_NEAR(delivered_power(time, current, 1.8, 0.13e-9, 7.7e-9), 9e-3, 1e-15);
}

// The trapezoid is exact on a ramp, window ends included.
TEST_CASE(power_of_ramp_current)
{
    const std::vector<double> time = uneven_grid(0.0, 10e-9, 7e-12, 42);
    const std::vector<double> current = sample(time, [](double t) { return -(2e-3 + 1e6 * t); });
    CHECK_NEAR(delivered_power(time, current, 1.8, 1e-9, 9e-9), 1.8 * 7e-3, 1e-14);
    CHECK_NEAR(time_average(time, current, 2e-9, 3e-9), -4.5e-3, 1e-15);
}

TEST_CASE(power_sign_of_absorbing_supply)
{
    const std::vector<double> time = uneven_grid(0.0, 10e-9, 7e-12, 43);
    const std::vector<double> current = sample(time, [](double) { return 1e-3; });
    CHECK_NEAR(delivered_power(time, current, 1.8, 1e-9, 9e-9), -1.8e-3, 1e-15);
}

TEST_CASE(power_window_outside_waveform_fails)
{
    const std::vector<double> time = uneven_grid(0.0, 10e-9, 7e-12, 44);
    const std::vector<double> current(time.size(), -1e-3);
    CHECK_THROWS(delivered_power(time, current, 1.8, 1e-9, 11e-9), "outside the waveform");
}
