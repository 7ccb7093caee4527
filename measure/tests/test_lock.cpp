// ------------------------------------------------------------------------
// test_lock.cpp    phase error series and lock decision
// ------------------------------------------------------------------------
#include "check.hpp"
#include "lock.hpp"

#include <cmath>
#include <functional>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

namespace {

const double fref = 250e6;
const double t0 = 1.06e-9;
const double period = 1.0 / (16.0 * fref);

LockSettings settings()
{
    LockSettings s;
    s.fref = fref;
    s.t0 = t0;
    return s;
}

// Edge j of cycle k at t_k + j T_out + delay(k, j), with a few edges
// before t0 and after the run as a simulation would hold.
std::vector<double> lane_edges(const std::function<double(int, int)>& delay, double ppm = 0.0)
{
    std::vector<double> edges;
    for (int n = -5; n < 16 * 32 + 3; ++n) {
        const int k = n >= 0 ? n / 16 : -1;
        const int j = n >= 0 ? n % 16 : n + 16;
        edges.push_back(t0 + n * period / (1.0 + ppm * 1e-6) + delay(k, j));
    }
    return edges;
}

}  // namespace

// --- Locked --------------------------------------------------------------

TEST_CASE(lock_of_clean_delayed_clock)
{
    const LockResult result = lock_decision(lane_edges([](int, int) { return 12e-12; }), settings());
    CHECK(result.locked);
    CHECK(result.phase_error.size() == 32);
    for (double e : result.phase_error)
        CHECK_NEAR(e, 12e-12, 1e-18);
    CHECK_NEAR(result.rest_phase, 12e-12, 1e-18);
    CHECK_NEAR(result.phase_spread, 0.0, 1e-18);
    CHECK_NEAR(result.frequency_error_ppm, 0.0, 1e-6);
}

// Late edges give positive errors and early ones negative.
TEST_CASE(lock_phase_series_of_settling_clock)
{
    const auto delay = [](int k, int) { return 5e-12 + 30e-12 * std::pow(0.6, k); };
    const LockResult late = lock_decision(lane_edges(delay), settings());
    const LockResult early = lock_decision(
        lane_edges([&](int k, int j) { return -delay(k, j); }), settings());
    for (int k = 0; k < 32; ++k) {
        CHECK_NEAR(late.phase_error[k], delay(k, 0), 1e-18);
        CHECK_NEAR(early.phase_error[k], -delay(k, 0), 1e-18);
    }
    CHECK(late.locked);
    CHECK(early.locked);
}

// The in-lock sawtooth must not read as a frequency error.
TEST_CASE(lock_frequency_ignores_sawtooth)
{
    const LockResult result
        = lock_decision(lane_edges([](int, int j) { return 3e-12 - 0.15e-12 * j; }), settings());
    CHECK_NEAR(result.frequency_error_ppm, 0.0, 1e-6);
    CHECK_NEAR(result.rest_phase, 3e-12 - 0.15e-12 * 7.5, 1e-18);
    CHECK(result.locked);
}

// Edges alternate about a phase beyond T_out/2, so each one alone wraps to
// the other side, yet the cycle mean must not be pulled towards zero.
TEST_CASE(lock_phase_near_half_period)
{
    const auto delay = [](int, int j) { return (j % 2 ? 125.7e-12 : 124.7e-12); };
    const LockResult result = lock_decision(lane_edges(delay), settings());
    CHECK(result.locked);
    CHECK_NEAR(result.phase_spread, 0.0, 1e-18);
    CHECK_NEAR(result.rest_phase, -124.8e-12, 1e-18);
    for (double e : result.phase_error)
        CHECK_NEAR(e, -124.8e-12, 1e-18);

    const auto just_under = [](int, int) { return 124.7e-12; };
    const auto just_over = [](int, int) { return 125.3e-12; };
    CHECK_NEAR(lock_decision(lane_edges(just_under), settings()).rest_phase, 124.7e-12, 1e-18);
    CHECK_NEAR(lock_decision(lane_edges(just_over), settings()).rest_phase, -124.7e-12, 1e-18);
}

// --- Not locked ----------------------------------------------------------

TEST_CASE(lock_rejects_200_ppm)
{
    for (double ppm : {200.0, -200.0}) {
        const LockResult result = lock_decision(lane_edges([](int, int) { return 0.0; }, ppm), settings());
        CHECK(!result.locked);
        CHECK_NEAR(result.frequency_error_ppm, ppm, 0.01);
    }
}

// A loose phase limit leaves the frequency to decide.
TEST_CASE(lock_frequency_limit_alone)
{
    LockSettings loose = settings();
    loose.initial_error = 1e-9;
    const auto zero = [](int, int) { return 0.0; };
    CHECK(lock_decision(lane_edges(zero, 90.0), loose).locked);
    CHECK(!lock_decision(lane_edges(zero, 110.0), loose).locked);
    CHECK(!lock_decision(lane_edges(zero, -110.0), loose).locked);
}

TEST_CASE(lock_rejects_one_unsettled_cycle)
{
    const auto bump = [](double size, int cycle) {
        return [=](int k, int) { return 10e-12 + (k == cycle ? size : 0.0); };
    };

    const LockResult over = lock_decision(lane_edges(bump(4e-12, 25)), settings());
    CHECK(!over.locked);
    CHECK_NEAR(over.phase_spread, 3.75e-12, 1e-18);

    const LockResult under = lock_decision(lane_edges(bump(3e-12, 25)), settings());
    CHECK(under.locked);
    CHECK_NEAR(under.phase_spread, 2.8125e-12, 1e-18);

    const LockResult before_window = lock_decision(lane_edges(bump(20e-12, 5)), settings());
    CHECK(before_window.locked);
}

// --- Failures ------------------------------------------------------------

TEST_CASE(lock_needs_crossings_in_window)
{
    std::vector<double> edges = lane_edges([](int, int) { return 0.0; });
    std::vector<double> gap;
    for (double t : edges)
        if (t < t0 + 20.0 / fref - period / 2.0 || t > t0 + 21.0 / fref - period / 2.0)
            gap.push_back(t);
    CHECK_THROWS(lock_decision(gap, settings()), "expected 256");

    std::vector<double> short_run;
    for (double t : edges)
        if (t < t0 + 30.0 / fref)
            short_run.push_back(t);
    CHECK_THROWS(lock_decision(short_run, settings()), "expected 256");
    CHECK_THROWS(lock_decision({}, settings()), "no rising crossing");
}
