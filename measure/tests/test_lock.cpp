// ------------------------------------------------------------------------
// test_lock.cpp    lock decision on made-up phase records
// ------------------------------------------------------------------------
#include "check.hpp"
#include "lock.hpp"
#include "signals.hpp"

#include <cmath>
#include <functional>
#include <limits>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

namespace {

const double fref = 250e6;
const double t0 = 1.06e-9;
const double step = 10e-12;
const int step_cycle = 4;
const int cycles = 32;
const double lane_delay = 40e-12;   // lane against the tank
const double no_tank = std::numeric_limits<double>::quiet_NaN();

LockSettings settings(bool steepest = true)
{
    LockSettings s;
    s.fref = fref;
    s.step_cycle = step_cycle;
    s.step = step;
    s.has_steepest = steepest;
    s.steepest = 0.0;
    return s;
}

// Lane phase e_k from a function of k, the tank lane_delay earlier, and a
// reference shifted by applied from step_cycle on.
std::vector<CycleRecord> record(const std::function<double(int)>& phase,
                                const std::function<int(int)>& code = nullptr,
                                double applied = step, bool tank = true)
{
    std::vector<CycleRecord> result;
    for (int k = 0; k < cycles; ++k) {
        const double reference = t0 + k / fref + (k >= step_cycle ? applied : 0.0);
        result.push_back({reference, phase(k), tank ? phase(k) - lane_delay : no_tank,
                          code ? code(k) : -1});
    }
    return result;
}

// Settled at rest, then the step pulled in by (1 - beta) each cycle.
std::function<double(int)> settling(double beta, double rest)
{
    return [=](int k) {
        return k < step_cycle ? rest : rest - step * std::pow(1.0 - beta, k - step_cycle);
    };
}

}  // namespace

// --- Locked --------------------------------------------------------------

TEST_CASE(lock_at_beta_015_after_step)
{
    const LockResult result = lock_decision(record(settling(0.15, 43e-12)), settings());
    CHECK(result.locked);
    CHECK(result.settled);
    CHECK(result.shrinking);
    CHECK(result.converged);
    CHECK(result.near_steepest);
    CHECK_NEAR(result.step_applied, step, 1e-18);
    CHECK_NEAR(result.step_response, -step, 1e-18);
    CHECK_NEAR(result.last_change, 0.15 * step * std::pow(0.85, 26), 1e-18);
    CHECK_NEAR(result.tank_rest, 3e-12, 0.2e-12);
    CHECK_NEAR(result.rest_offset, 3e-12, 0.2e-12);
}

// One code of dither moves the rest by 0.0335 / beta rad, and the phase
// then settles to it within the last segment.
TEST_CASE(lock_with_one_code_step_in_window)
{
    const double beta = 0.3;
    const double shift = 0.0335 / beta / (2.0 * pi * 16.0 * fref);
    const auto phase = [=](int k) {
        const double base = settling(beta, 43e-12)(k);
        return k < 20 ? base : base + shift * (1.0 - std::pow(1.0 - beta, k - 19));
    };
    const auto code = [](int k) { return k < 20 ? 31 : 32; };

    const LockResult result = lock_decision(record(phase, code), settings());
    CHECK(result.locked);
    CHECK(result.shrinking);
    CHECK(result.last_change < 0.05e-12);

    // The same step late in the window leaves the phase still moving.
    const auto late_phase = [=](int k) {
        const double base = settling(beta, 43e-12)(k);
        return k < 27 ? base : base + shift * (1.0 - std::pow(1.0 - beta, k - 26));
    };
    const auto late_code = [](int k) { return k < 27 ? 31 : 32; };
    const LockResult late = lock_decision(record(late_phase, late_code), settings());
    CHECK(!late.converged);
    CHECK(!late.locked);
}

TEST_CASE(lock_without_tank_judges_convergence_alone)
{
    const LockResult result
        = lock_decision(record(settling(0.15, 43e-12), nullptr, step, false), settings(false));
    CHECK(result.locked);
    CHECK(std::isnan(result.tank_rest));
    CHECK(std::isnan(result.rest_offset));
}

// --- Not locked ----------------------------------------------------------

// 16 ppm beyond the lock range the core slows near the transfer's extreme,
// 31 ps from the steepest point, and moves about 1 ps in the window with
// changes that still shrink.
TEST_CASE(lock_rejects_core_lingering_near_extreme)
{
    const auto phase = [](int k) {
        double e = lane_delay + 31e-12;
        for (int i = 17; i <= k; ++i)
            e += 0.035e-12 + 0.065e-12 * std::pow((31.0 - i) / 15.0, 2);
        return e;
    };
    const LockResult result = lock_decision(record(phase), settings());
    CHECK(!result.locked);
    CHECK(!result.near_steepest);
    CHECK(result.shrinking);
    CHECK(result.converged);
    CHECK_NEAR(result.rest_offset, 31.9e-12, 0.2e-12);
}

// The same core from the phase map theta' = theta + phi_d - A sin 2 theta
// at beta = 0.15, 16 ppm beyond its lock range, with the step at cycle 4.
// The start puts the slowest passage, at pi/4 from the steepest point, on
// cycle 24.
TEST_CASE(lock_rejects_core_beyond_lock_range_map)
{
    const double omega = 2.0 * pi * 16.0 * fref;
    const double amplitude = 0.075;
    const double drift = amplitude + 2.0 * pi * 16.0 * 16e-6;
    std::vector<double> theta{0.974};
    for (int k = 1; k < cycles; ++k) {
        const double last = theta.back();
        theta.push_back(last + drift - amplitude * std::sin(2.0 * last)
                        - (k == step_cycle ? omega * step : 0.0));
    }
    const auto phase = [&](int k) { return theta[k] / omega + lane_delay; };

    const LockResult result = lock_decision(record(phase), settings());
    CHECK(!result.locked);
    CHECK(!result.near_steepest);
    CHECK(!result.converged);
    CHECK(!result.shrinking);
    CHECK_NEAR((theta[31] - theta[16]) / omega, 0.96e-12, 0.02e-12);
    CHECK_NEAR(result.rest_offset, 31.6e-12, 0.1e-12);
    CHECK_NEAR(result.step_response, -step, 0.5e-12);
}

TEST_CASE(lock_rejects_clean_clock_42_ppm_off)
{
    const double drift = 42e-6 / fref;
    const auto phase = [=](int k) { return 5e-12 + drift * k - (k >= step_cycle ? step : 0.0); };
    const LockResult result = lock_decision(record(phase, nullptr, step, false), settings(false));
    CHECK(!result.locked);
    CHECK(!result.shrinking);
    CHECK(!result.converged);
    CHECK_NEAR(result.last_change, 0.168e-12, 1e-18);
    CHECK_NEAR(result.frequency_error_ppm, -42.0, 0.01);
}

TEST_CASE(lock_rejects_slow_slip)
{
    const auto phase = [](int k) { return 0.02e-12 * k * k - (k >= step_cycle ? step : 0.0); };
    const LockResult result = lock_decision(record(phase), settings());
    CHECK(!result.locked);
    CHECK(!result.shrinking);
    CHECK(!result.converged);
}

// A drift below the limit that never shrinks is still a drift.
TEST_CASE(lock_rejects_steady_drift_above_floor)
{
    const auto phase = [](int k) { return 43e-12 + 0.04e-12 * k - (k >= step_cycle ? step : 0.0); };
    const LockResult result = lock_decision(record(phase), settings());
    CHECK(result.converged);
    CHECK(!result.shrinking);
    CHECK(!result.locked);
}

// --- Settle and step -----------------------------------------------------

TEST_CASE(lock_settle_before_step)
{
    // still walking 1 ps a cycle, then locked after the step
    const auto walking = [](int k) {
        return k < step_cycle ? 43e-12 - 1e-12 * (step_cycle - k) : settling(0.15, 43e-12)(k);
    };
    const LockResult result = lock_decision(record(walking), settings());
    CHECK(!result.settled);
    CHECK(result.locked);
    CHECK_NEAR(result.settle_last_change, 1e-12, 1e-18);
    CHECK_NEAR(result.settle_movement, 3e-12, 1e-18);

    // 0.4 ps last, 1.2 ps over three: the total fails alone
    const auto creeping = [](int k) {
        return k < step_cycle ? 43e-12 - 0.4e-12 * (step_cycle - k) : settling(0.15, 43e-12)(k);
    };
    const LockResult creep = lock_decision(record(creeping), settings());
    CHECK(!creep.settled);
    CHECK(creep.settle_last_change < 0.05 * step);
}

TEST_CASE(lock_needs_the_step)
{
    CHECK_THROWS(lock_decision(record(settling(0.15, 43e-12), nullptr, 0.0), settings()),
                 "reference step at cycle 4 is 0.000 ps, expected 10.000 ps");
    CHECK_THROWS(lock_decision(record(settling(0.15, 43e-12), nullptr, 7.9e-12), settings()),
                 "reference step");
    CHECK_THROWS(lock_decision(record(settling(0.15, 43e-12), nullptr, 12.1e-12), settings()),
                 "reference step");
    CHECK(lock_decision(record(settling(0.15, 43e-12), nullptr, 8.1e-12), settings()).locked);
}

TEST_CASE(lock_fails_on_bad_layout)
{
    LockSettings early = settings();
    early.step_cycle = 3;
    CHECK_THROWS(lock_decision(record(settling(0.15, 43e-12)), early), "four settle cycles");

    LockSettings late = settings();
    late.step_cycle = 16;
    CHECK_THROWS(lock_decision(record(settling(0.15, 43e-12)), late), "must follow the step");

    CHECK_THROWS(lock_decision(record(settling(0.15, 43e-12), nullptr, step, false), settings()),
                 "needs the tank phase");
}

// --- Phase near the wrap -------------------------------------------------

// A rest at +/-T_out/2 must not split the changes or the rest point.
TEST_CASE(lock_rest_across_the_wrap)
{
    const double half = 0.5 / (16.0 * fref);
    const auto phase = [=](int k) {
        const double e = half + 3e-12 + settling(0.15, 0.0)(k);
        return e - 2.0 * half * std::ceil(e / (2.0 * half) - 0.5);
    };
    const LockResult result = lock_decision(record(phase, nullptr, step, false), settings(false));
    CHECK(result.locked);
    CHECK_NEAR(result.rest_phase, -half + 3e-12, 0.2e-12);
    CHECK_NEAR(result.step_response, -step, 1e-18);
}
