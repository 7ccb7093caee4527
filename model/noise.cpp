// ------------------------------------------------------------------------
// noise.cpp    random jitter estimate and seeded time-domain noise
// ------------------------------------------------------------------------
#include "noise.hpp"

#include "error.hpp"

#include <cmath>
#include <complex>

namespace ilcm::model {

namespace {

constexpr double pi = 3.14159265358979323846;

// phase noise at 1 Hz of the 1/f^2 region, averaged over the given points
double osc_level(const Noise& noise)
{
    if (noise.osc.empty())
        throw ModelError("noise: no core phase noise points");
    double sum = 0.0;
    for (const OscNoisePoint& point : noise.osc)
        sum += std::pow(10.0, point.dbc_hz / 10.0) * point.offset_hz * point.offset_hz;
    return sum / static_cast<double>(noise.osc.size());
}

// |1 - (1 - beta) z^-1|^2 on the unit circle
double pole_magnitude(double beta, double offset_hz, double period)
{
    const std::complex<double> z_inverse = std::polar(1.0, -2.0 * pi * offset_hz * period);
    return std::norm(1.0 - (1.0 - beta) * z_inverse);
}

double high_pass(double beta, double offset_hz, double period)
{
    const std::complex<double> z_inverse = std::polar(1.0, -2.0 * pi * offset_hz * period);
    return std::norm(1.0 - z_inverse) / pole_magnitude(beta, offset_hz, period);
}

double low_pass(double beta, double offset_hz, double period)
{
    return beta * beta / pole_magnitude(beta, offset_hz, period);
}

}  // namespace

double osc_phase_noise(const Noise& noise, double offset_hz)
{
    const double level = osc_level(noise) / (offset_hz * offset_hz);
    return 2.0 * level * (1.0 + noise.osc_corner_hz / offset_hz);
}

// ------------------------------------------------------------------------
// Integrated jitter
// ------------------------------------------------------------------------
JitterEstimate random_jitter(const Params& params, double beta, double low_hz, double high_hz)
{
    if (!params.noise)
        throw ModelError(params.file + ": no noise lines, so no random jitter estimate");
    if (!(beta > 0.0 && beta < 2.0))
        throw ModelError("noise: beta " + std::to_string(beta) + " gives no stable lock");
    const Noise& noise = *params.noise;
    const double period = 1.0 / params.fref_hz;
    if (high_hz > 0.5 * params.fref_hz)
        throw ModelError("noise: upper offset above half the reference frequency");
    const double omega = 2.0 * pi * 16.0 * params.fref_hz;
    const double dac_frequency_noise = std::pow(noise.dac_v_rthz * noise.kvfb_hz_v, 2);

    // trapezoids on a logarithmic grid
    const int points_a_decade = 400;
    const int points = static_cast<int>(std::ceil(std::log10(high_hz / low_hz) * points_a_decade));
    double osc = 0.0;
    double dac = 0.0;
    double inj = 0.0;
    double last_f = 0.0;
    double last_osc = 0.0;
    double last_dac = 0.0;
    double last_inj = 0.0;
    for (int i = 0; i <= points; ++i) {
        const double f = low_hz * std::pow(high_hz / low_hz, static_cast<double>(i) / points);
        const double shaped = high_pass(beta, f, period);
        const double value_osc = osc_phase_noise(noise, f) * shaped / (omega * omega);
        const double value_dac = dac_frequency_noise / (f * f) * shaped / (omega * omega);
        const double value_inj = 2.0 * noise.inj_s * noise.inj_s * period * low_pass(beta, f, period);
        if (i > 0) {
            const double width = f - last_f;
            osc += 0.5 * (value_osc + last_osc) * width;
            dac += 0.5 * (value_dac + last_dac) * width;
            inj += 0.5 * (value_inj + last_inj) * width;
        }
        last_f = f;
        last_osc = value_osc;
        last_dac = value_dac;
        last_inj = value_inj;
    }

    JitterEstimate estimate;
    estimate.osc_s = std::sqrt(osc);
    estimate.dac_s = std::sqrt(dac);
    estimate.inj_s = std::sqrt(inj);
    estimate.buf_s = noise.buf_s;
    estimate.total_s = std::sqrt(osc + dac + inj + noise.buf_s * noise.buf_s);
    return estimate;
}

// ------------------------------------------------------------------------
// Time-domain noise
// ------------------------------------------------------------------------
NoiseSource::NoiseSource(const Noise& noise, unsigned long long seed)
    : generator_(seed),
      diffusion_(osc_level(noise) + 0.5 * std::pow(noise.dac_v_rthz * noise.kvfb_hz_v, 2)),
      edge_s_(noise.inj_s),
      buffer_s_(noise.buf_s)
{
}

double NoiseSource::phase_walk(double dt)
{
    return std::sqrt(diffusion_ * dt) * normal_(generator_);
}

double NoiseSource::edge_time()
{
    return edge_s_ * normal_(generator_);
}

double NoiseSource::buffer_time()
{
    return buffer_s_ * normal_(generator_);
}

}  // namespace ilcm::model
