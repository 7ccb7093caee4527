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

LockSettings settings(double beta = 0.15, bool steepest = true)
{
    LockSettings s;
    s.fref = fref;
    s.step_cycle = step_cycle;
    s.step = step;
    s.beta = beta;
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

// Clean clock with no injection, ppm fast, behind the stepped reference.
std::function<double(int)> clean_clock(double ppm)
{
    const double drift = -ppm * 1e-6 / fref;
    return [=](int k) { return 5e-12 + drift * k - (k >= step_cycle ? step : 0.0); };
}

}  // namespace

// --- Locked --------------------------------------------------------------

TEST_CASE(lock_at_beta_015_after_step)
{
    const LockResult result = lock_decision(record(settling(0.15, 43e-12)), settings());
    CHECK(result.locked);
    CHECK(result.settled);
    CHECK(result.recovered);
    CHECK(result.decays);
    CHECK(result.converged);
    CHECK_NEAR(result.step_applied, step, 1e-18);
    CHECK_NEAR(result.step_response, -step, 1e-18);
    CHECK_NEAR(result.decay_ratio, 0.85, 1e-9);
    CHECK_NEAR(result.last_change, 0.15 * step * std::pow(0.85, 26), 1e-18);
    CHECK_NEAR(result.rest_before, 43e-12, 1e-18);
    const double left
        = (std::pow(0.85, 24) + std::pow(0.85, 25) + std::pow(0.85, 26) + std::pow(0.85, 27)) / 4.0;
    CHECK_NEAR(result.recovery, 1.0 - left, 0.001);
    CHECK_NEAR(result.tank_rest, 3e-12, 0.2e-12);
    CHECK_NEAR(result.rest_offset, 3e-12, 0.2e-12);
}

// The weakest and strongest corrections of the injection budget, and the
// weakest a calibrated core reaches at ss.
TEST_CASE(lock_at_beta_010_and_030)
{
    for (const double beta : {0.10, 0.30}) {
        const LockResult result = lock_decision(record(settling(beta, 43e-12)), settings(beta));
        CHECK(result.locked);
        CHECK_NEAR(result.decay_ratio, 1.0 - beta, 1e-9);
        CHECK_NEAR(result.last_change, beta * step * std::pow(1.0 - beta, 26), 1e-18);
    }
    const LockResult weak = lock_decision(record(settling(0.10, 43e-12)), settings(0.10));
    const double left = (std::pow(0.9, 24) + std::pow(0.9, 25) + std::pow(0.9, 26) + std::pow(0.9, 27)) / 4.0;
    CHECK_NEAR(weak.recovery, 1.0 - left, 0.001);
    CHECK(weak.last_change > 0.05e-12);
}

// A lock judged at twice its beta reads unlocked. The margin is taken on
// 1 - beta, so a lock at 0.30 still passes at 0.15 (0.70 against 0.68 to
// 1.02) and fails only at a third of its beta.
TEST_CASE(lock_needs_its_own_beta)
{
    const LockResult doubled = lock_decision(record(settling(0.15, 43e-12)), settings(0.30));
    CHECK(!doubled.decays);
    CHECK(!doubled.locked);
    CHECK(lock_decision(record(settling(0.30, 43e-12)), settings(0.15)).locked);
    const LockResult third = lock_decision(record(settling(0.30, 43e-12)), settings(0.10));
    CHECK(!third.decays);
    CHECK(!third.locked);
}

TEST_CASE(lock_without_tank)
{
    const LockResult result = lock_decision(record(settling(0.15, 43e-12), nullptr, step, false),
                                            settings(0.15, false));
    CHECK(result.locked);
    CHECK(std::isnan(result.tank_rest));
    CHECK(std::isnan(result.rest_offset));
}

// A code step late in the window moves the rest by 1 ps, which the lane
// then follows. Pairs across the step are left out of the fit.
TEST_CASE(lock_with_small_code_step_in_window)
{
    const double beta = 0.3;
    const double shift = 1e-12;
    const auto phase = [=](int k) {
        const double base = settling(beta, 43e-12)(k);
        return k < 20 ? base : base + shift * (1.0 - std::pow(1.0 - beta, k - 19));
    };
    const auto code = [](int k) { return k < 20 ? 31 : 32; };

    const LockResult result = lock_decision(record(phase, code), settings(beta));
    CHECK(result.locked);
    CHECK_NEAR(result.decay_ratio, 0.7, 0.01);
    CHECK_NEAR(result.last_change, shift * beta * std::pow(0.7, 11), 0.001e-12);
}

// One code of dither moves the rest by 0.0335 / beta rad, 4.4 ps at
// beta = 0.3, so the lane no longer comes back to its rest before the step.
TEST_CASE(lock_rejects_rest_moved_by_a_code)
{
    const double beta = 0.3;
    const double shift = 0.0335 / beta / (2.0 * pi * 16.0 * fref);
    const auto phase = [=](int k) {
        const double base = settling(beta, 43e-12)(k);
        return k < 20 ? base : base + shift * (1.0 - std::pow(1.0 - beta, k - 19));
    };
    const auto code = [](int k) { return k < 20 ? 31 : 32; };

    const LockResult result = lock_decision(record(phase, code), settings(beta));
    CHECK(!result.recovered);
    CHECK(!result.locked);
    CHECK_NEAR(result.recovery, 1.0 - shift / step, 0.02);
}

// --- Clean clocks ----------------------------------------------------------

// A clock with no injection keeps the whole step, and a fast one that
// happens to drift back across it still moves by more than the limit.
TEST_CASE(lock_rejects_clean_clocks)
{
    for (const double beta : {0.10, 0.15, 0.30}) {
        for (const double ppm : {0.0, 5.0, -5.0, 42.0, -42.0, 100.0, -100.0}) {
            const LockResult result = lock_decision(record(clean_clock(ppm)), settings(beta));
            CHECK(!result.locked);
            if (std::abs(ppm) <= 5.0)
                CHECK(!result.recovered);
            else
                CHECK(!result.converged);
        }
    }
    const LockResult still = lock_decision(record(clean_clock(0.0)), settings());
    CHECK(std::isnan(still.decay_ratio));
    CHECK(!still.decays);
    CHECK_NEAR(still.recovery, 0.0, 1e-9);

    const LockResult fast = lock_decision(record(clean_clock(-100.0)), settings(0.10));
    CHECK(!fast.converged);
    CHECK(fast.decays);
    CHECK_NEAR(fast.last_change, 0.4e-12, 1e-18);
    CHECK_NEAR(fast.frequency_error_ppm, -100.0, 0.01);
}

// --- Cores that do not lock ----------------------------------------------

// The phase map theta' = theta + phi_d - A sin 2 theta at beta = 0.15,
// 16 ppm beyond its lock range, with the step at cycle 4. The start puts
// the slowest passage, at pi/4 from the steepest point, on cycle 24. Its
// changes there are nearly even and small, so only the recovery tells.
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
    CHECK(!result.recovered);
    CHECK(result.converged);
    CHECK_NEAR(result.recovery, 0.027, 0.005);
    CHECK_NEAR((theta[31] - theta[16]) / omega, 0.96e-12, 0.02e-12);
    CHECK_NEAR(result.step_response, -step, 0.5e-12);
}

// Near the transfer's extreme the core recovers about 1 ps of the step in
// the window, with changes that still shrink.
TEST_CASE(lock_rejects_core_lingering_near_extreme)
{
    const auto phase = [](int k) {
        double e = lane_delay + 31e-12 - (k >= step_cycle ? step : 0.0);
        for (int i = 17; i <= k; ++i)
            e += 0.035e-12 + 0.065e-12 * std::pow((31.0 - i) / 15.0, 2);
        return e;
    };
    const LockResult result = lock_decision(record(phase), settings());
    CHECK(!result.locked);
    CHECK(!result.recovered);
    CHECK(result.converged);
    CHECK(result.recovery < 0.15);
}

TEST_CASE(lock_rejects_slow_slip)
{
    const auto phase = [](int k) { return 0.02e-12 * k * k - (k >= step_cycle ? step : 0.0); };
    const LockResult result = lock_decision(record(phase), settings());
    CHECK(!result.locked);
    CHECK(!result.decays);
    CHECK(!result.converged);
    CHECK(result.decay_ratio > 1.0);
}

// A drift below the limit that never shrinks keeps the step.
TEST_CASE(lock_rejects_steady_drift_below_limit)
{
    const auto phase = [](int k) { return 43e-12 + 0.04e-12 * k - (k >= step_cycle ? step : 0.0); };
    const LockResult result = lock_decision(record(phase), settings());
    CHECK(result.converged);
    CHECK(!result.recovered);
    CHECK(!result.locked);
    CHECK_NEAR(result.decay_ratio, 1.0, 1e-9);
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
    CHECK_NEAR(result.settle_last_change, 1e-12, 1e-18);
    CHECK_NEAR(result.settle_movement, 3e-12, 1e-18);
    CHECK_NEAR(result.phase_before, 42e-12, 1e-18);
    CHECK_NEAR(result.rest_before, 42e-12 + 1e-12 * 0.85 / 0.15, 1e-18);
    CHECK(!result.recovered);

    // 0.4 ps last, 1.2 ps over three: the total fails alone
    const auto creeping = [](int k) {
        return k < step_cycle ? 43e-12 - 0.4e-12 * (step_cycle - k) : settling(0.15, 43e-12)(k);
    };
    const LockResult creep = lock_decision(record(creeping), settings());
    CHECK(!creep.settled);
    CHECK(creep.settle_last_change < 0.05 * step);
}

// A start 3 ps from its rest at beta = 0.124 still carries 2 ps on the
// cycle before the step. The rest it heads for is the one the lane comes
// back to.
TEST_CASE(lock_from_start_off_its_rest)
{
    const double beta = 0.124;
    const double rest = 43e-12;
    const auto phase = [=](int k) {
        const double start = rest + 3e-12 * std::pow(1.0 - beta, k);
        return k < step_cycle ? start : start - step * std::pow(1.0 - beta, k - step_cycle);
    };
    const LockResult result = lock_decision(record(phase), settings(beta));
    CHECK(result.locked);
    CHECK_NEAR(result.phase_before, rest + 3e-12 * std::pow(1.0 - beta, 3), 1e-18);
    CHECK_NEAR(result.rest_before, rest, 0.01e-12);
    CHECK(result.recovery > 0.95);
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

    for (const double beta : {0.0, -0.2, 1.0}) {
        LockSettings bad = settings();
        bad.beta = beta;
        CHECK_THROWS(lock_decision(record(settling(0.15, 43e-12)), bad), "beta");
    }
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
    const LockResult result
        = lock_decision(record(phase, nullptr, step, false), settings(0.15, false));
    CHECK(result.locked);
    CHECK_NEAR(result.rest_before, -half + 3e-12, 1e-15);
    CHECK_NEAR(result.rest_phase, -half + 3e-12, 0.2e-12);
    CHECK_NEAR(result.step_response, -step, 1e-18);
}

// --- Rest without a step ---------------------------------------------------

TEST_CASE(rest_drift_of_clean_clock_and_lock)
{
    LockSettings s = settings();
    const auto clock = [](int k) { return 5e-12 + 0.02e-12 * k; };
    const RestResult drifting = rest_drift(record(clock, nullptr, 0.0), s);
    CHECK_NEAR(drifting.max_change, 0.02e-12, 1e-18);
    CHECK_NEAR(drifting.mean_change, 0.02e-12, 1e-18);
    CHECK_NEAR(drifting.frequency_error_ppm, -5.0, 0.001);

    const RestResult settled = rest_drift(record(settling(0.15, 43e-12), nullptr, 0.0), s);
    CHECK_NEAR(settled.max_change, 0.15 * step * std::pow(0.85, 11), 1e-18);
    CHECK(settled.mean_change > 0.0);
}

// The largest change is found wherever it sits in the window.
TEST_CASE(rest_drift_picks_the_largest_change)
{
    const auto early = [](int k) { return k == 20 ? 1e-12 : 0.0; };
    const auto late = [](int k) { return k == 29 ? -1e-12 : 0.0; };
    CHECK_NEAR(rest_drift(record(early, nullptr, 0.0), settings()).max_change, 1e-12, 1e-18);
    CHECK_NEAR(rest_drift(record(late, nullptr, 0.0), settings()).max_change, 1e-12, 1e-18);
    CHECK_NEAR(rest_drift(record(early, nullptr, 0.0), settings()).mean_change, 0.0, 1e-18);

    LockSettings wide = settings();
    wide.window = cycles;
    CHECK_THROWS(rest_drift(record(early, nullptr, 0.0), wide), "shorter than the run");
}
