// ------------------------------------------------------------------------
// test_noise.cpp    random jitter estimate
// ------------------------------------------------------------------------
#include "check.hpp"

#include "noise.hpp"
#include "params.hpp"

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
