// ------------------------------------------------------------------------
// test_inject.cpp    injection transfer of a made-up tank
// ------------------------------------------------------------------------
#include "check.hpp"
#include "crossings.hpp"
#include "inject.hpp"
#include "signals.hpp"

#include <cmath>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

namespace {

std::vector<Kick> kicks_of(const InjectionCase& injection, unsigned seed, double& frequency,
                           bool swapped = false)
{
    const Waveform wave = injection_wave(injection, seed);
    const std::vector<double>& time = wave.time();
    const std::vector<double> tank = swapped ? wave.difference("v(outn)", "v(outp)")
                                             : wave.difference("v(outp)", "v(outn)");
    const std::vector<double>& pulse = wave.column("v(inj)");
    return injection_kicks(time, tank,
                           crossings(time, pulse, 0.9, Edge::rising, time.front(), time.back()),
                           crossings(time, pulse, 0.9, Edge::falling, time.front(), time.back()),
                           injection.first - 0.5e-9, InjectSettings(), frequency);
}

InjectResult transfer_of(const InjectionCase& injection, unsigned seed, bool swapped = false)
{
    double frequency = 0.0;
    const std::vector<Kick> kicks = kicks_of(injection, seed, frequency, swapped);
    return injection_transfer(kicks, frequency, InjectSettings());
}

}  // namespace

// --- Known transfer ------------------------------------------------------

TEST_CASE(inject_recovers_known_transfer)
{
    const InjectionCase injection;
    const InjectResult fit = transfer_of(injection, 71);
    const double c = injection.c;
    const double a = injection.amplitude;

    CHECK(fit.kicks.size() == 24);
    CHECK_NEAR(fit.frequency / injection.frequency - 1.0, 0.0, 1e-5);
    CHECK_NEAR(fit.phase.c, c, 1e-3);
    CHECK_NEAR(fit.phase.amplitude, a, 1e-3);
    CHECK_NEAR(fit.phase.theta0, injection.theta0, 5e-3);
    CHECK(fit.phase.rms < 1e-3);
    CHECK_NEAR(fit.beta, 2.0 * a * std::cos(std::asin(c / a)), 2e-3);
    CHECK_NEAR(fit.theta_lock, injection.theta0 - 0.5 * std::asin(c / a), 5e-3);
    CHECK_NEAR(fit.steepest, injection.theta0, 5e-3);
    CHECK_NEAR(fit.range_low, (a + c) / (2.0 * pi * 16.0), 2e-5);
    CHECK_NEAR(fit.range_high, (a - c) / (2.0 * pi * 16.0), 2e-5);

    const double dip_at_lock
        = injection.dip0 + injection.dip1 * std::sin(2.0 * (fit.theta_lock - injection.dip_theta));
    CHECK_NEAR(fit.dip_at_lock, dip_at_lock, 2e-3);
    CHECK_NEAR(fit.dip.c, injection.dip0, 2e-3);
    CHECK_NEAR(fit.dip.amplitude, injection.dip1, 2e-3);
}

// The stable zero of a transfer with negative c lies above theta0.
TEST_CASE(inject_lock_point_with_negative_c)
{
    InjectionCase injection;
    injection.c = -0.05;
    injection.amplitude = 0.1;
    injection.theta0 = -1.2;
    const InjectResult fit = transfer_of(injection, 72);
    CHECK_NEAR(fit.phase.c, -0.05, 1e-3);
    CHECK_NEAR(fit.beta, 0.2 * std::cos(std::asin(-0.5)), 2e-3);
    CHECK_NEAR(fit.theta_lock, -1.2 + 0.5 * std::asin(0.5), 5e-3);
    CHECK_NEAR(fit.range_low, 0.05 / (2.0 * pi * 16.0), 2e-5);
    CHECK_NEAR(fit.range_high, 0.15 / (2.0 * pi * 16.0), 2e-5);
}

// Both crossing polarities count, so the swapped tank gives the same fit.
TEST_CASE(inject_swapped_tank_gives_same_fit)
{
    const InjectionCase injection;
    const InjectResult straight = transfer_of(injection, 73);
    const InjectResult swapped = transfer_of(injection, 73, true);
    CHECK_NEAR(swapped.phase.c, straight.phase.c, 1e-9);
    CHECK_NEAR(swapped.phase.amplitude, straight.phase.amplitude, 1e-9);
    CHECK_NEAR(swapped.phase.theta0, straight.phase.theta0, 1e-9);
    CHECK_NEAR(swapped.theta_lock, straight.theta_lock, 1e-9);
    CHECK_NEAR(swapped.dip_at_lock, straight.dip_at_lock, 1e-9);
}

// --- Failures ------------------------------------------------------------

TEST_CASE(inject_needs_sixteen_pulses)
{
    InjectionCase injection;
    injection.pulses = 12;
    CHECK_THROWS(transfer_of(injection, 74), "12 pulses, expected at least 16");
}

// Pulses every whole number of half periods all land on one phase.
TEST_CASE(inject_needs_phases_over_the_half_period)
{
    InjectionCase injection;
    injection.c = 0.0;
    injection.amplitude = 0.001;
    injection.spacing = 32.02 / (2.0 * injection.frequency);
    CHECK_THROWS(transfer_of(injection, 75), "% of the half period, expected at least 75%");
}

TEST_CASE(inject_needs_a_stable_point)
{
    InjectionCase injection;
    injection.c = 0.15;
    injection.amplitude = 0.1;
    CHECK_THROWS(transfer_of(injection, 76), "no stable point");
}

TEST_CASE(inject_needs_crossings_around_each_pulse)
{
    InjectionCase injection;
    injection.spacing = 1.5e-9;
    double frequency = 0.0;
    CHECK_THROWS(kicks_of(injection, 77, frequency), "tank crossings in its fit window after it");
}
