// ------------------------------------------------------------------------
// test_noise.cpp    random jitter estimate
// ------------------------------------------------------------------------
#include "check.hpp"

#include "injection.hpp"
#include "noise.hpp"
#include "params.hpp"
#include "reference.hpp"
#include "simulator.hpp"

#include <cmath>

using namespace ilcm::model;
using ilcm::model::test::cases_dir;

namespace {
constexpr double pi = 3.14159265358979323846;
}

TEST_CASE(jitter_needs_noise_lines)
{
    const Params params = read_params(cases_dir() + "/quiet.params");
    CHECK_THROWS(random_jitter(params, params.inj_beta), "no noise lines");
}

TEST_CASE(jitter_shares_add_in_power)
{
    const Params params = read_params(cases_dir() + "/typical.params");
    const JitterEstimate jitter = random_jitter(params, params.inj_beta);
    CHECK(jitter.osc_s > 0.0 && jitter.inj_s > 0.0 && jitter.dac_s > 0.0);
    CHECK_NEAR(jitter.buf_s, 60e-15, 1e-20);
    const double sum = jitter.osc_s * jitter.osc_s + jitter.inj_s * jitter.inj_s
                     + jitter.dac_s * jitter.dac_s + jitter.buf_s * jitter.buf_s;
    CHECK_NEAR(jitter.total_s, std::sqrt(sum), 1e-20);
}

// White edge noise through beta z^-1 / (1 - (1 - beta) z^-1) over the
// whole band gives sigma^2 beta / (2 - beta).
TEST_CASE(injection_noise_follows_the_low_pass)
{
    Params params = read_params(cases_dir() + "/typical.params");
    params.noise->buf_s = 0.0;
    const double beta = params.inj_beta;
    const JitterEstimate jitter = random_jitter(params, beta, 1.0, 0.5 * params.fref_hz);
    const double sigma = params.noise->inj_s;
    CHECK_NEAR(jitter.inj_s, sigma * std::sqrt(beta / (2.0 - beta)), 0.01 * sigma);
}

// Well below the corner of the high-pass, the core's 1/f^2 noise through
// |1 - z^-1|^2 / beta^2 is flat at 2 h (2 pi T / beta)^2.
TEST_CASE(core_noise_follows_the_high_pass)
{
    Params params = read_params(cases_dir() + "/typical.params");
    params.noise->osc_corner_hz = 0.0;
    params.noise->dac_v_rthz = 0.0;
    const double beta = params.inj_beta;
    const double period = 1.0 / params.fref_hz;
    const JitterEstimate jitter = random_jitter(params, beta, 10e3, 100e3);
    const double h = 0.5 * (1e-11 * 1e12 + std::pow(10.0, -12.2) * 16e12);
    const double omega = 2.0 * pi * 16.0 * params.fref_hz;
    const double flat = 2.0 * h * std::pow(2.0 * pi * period / beta, 2) / (omega * omega);
    CHECK_NEAR(jitter.osc_s, std::sqrt(flat * 90e3), 0.01 * std::sqrt(flat * 90e3));
}

// Seeded noise at zero frequency error: the lane before each pulse obeys
// e' = (1 - beta) e + beta (edge jitter) + (core walk), so its variance is
// (beta^2 sigma_edge^2 + walk) / (beta (2 - beta)), plus the buffer's.
TEST_CASE(seeded_noise_matches_the_discrete_lock)
{
    Params params = read_params(cases_dir() + "/typical.params");
    params.noise->dac_v_rthz = 0.0;
    const int band = 7, code = 42;
    const double f = params.tune.frequency(band, code);
    const double first = 1e-9;

    ControlOutputs held;
    held.band = band;
    held.code = code;
    held.injen = true;
    FixedControl control(held);
    Reference reference(f / 16.0, first);
    RunOptions options;
    options.seed = 11;
    options.tank_phase = 100.0 - Injection(params).stable_point() / (2.0 * pi) - f * first;
    Simulator sim(params, control, reference, options);

    const int settle = 500;
    const int count = 40000;
    double sum = 0.0;
    double square = 0.0;
    sim.on_edge = [&](const EdgeRecord& edge) {
        if (edge.index < settle)
            return;
        sum += edge.lane_before;
        square += edge.lane_before * edge.lane_before;
    };
    sim.run_until(first + (settle + count - 0.5) * 16.0 / f);
    const double mean = sum / count;
    const double measured = std::sqrt(square / count - mean * mean);

    const double beta = params.inj_beta;
    const double period = 16.0 / f;
    const double level = 0.5 * (1e-11 * 1e12 + std::pow(10.0, -12.2) * 16e12);
    const double walk = 4.0 * pi * pi * level * period / std::pow(2.0 * pi * f, 2);
    const double edge = params.noise->inj_s;
    const double expected = std::sqrt((beta * beta * edge * edge + walk) / (beta * (2.0 - beta))
                                      + std::pow(params.noise->buf_s, 2));
    CHECK_NEAR(measured, expected, 0.05 * expected);
}
