// ------------------------------------------------------------------------
// tank.cpp    exact phase integration through the DAC settle
// ------------------------------------------------------------------------
#include "tank.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>

namespace ilcm::model {

Tank::Tank(const TuneTable& tune, double dac_tau) : tune_(tune), tau_(dac_tau) {}

void Tank::start(int band, double code, double phase)
{
    set_band(band);
    if (code < 0.0 || code > code_count - 1)
        throw ModelError("tank: code " + std::to_string(code) + " outside 0 to 63");
    target_ = static_cast<int>(std::lround(code));
    code_ = code;
    phase_ = phase;
}

void Tank::set_band(int band)
{
    if (band < 0 || band >= band_count)
        throw ModelError("tank: band " + std::to_string(band) + " outside 0 to 15");
    band_ = band;
}

void Tank::set_code(int code)
{
    if (code < 0 || code >= code_count)
        throw ModelError("tank: code " + std::to_string(code) + " outside 0 to 63");
    target_ = code;
}

double Tank::frequency() const
{
    return tune_.frequency(band_, code_);
}

// ------------------------------------------------------------------------
// Integration
// ------------------------------------------------------------------------
// The code relaxes as target + (code - target) exp(-t / tau) and the
// frequency is linear in code between measured points, so each stretch
// between two measured codes integrates in closed form.
double Tank::integrate(double dt, double& code) const
{
    const double target = target_;
    const std::vector<int>& points = tune_.codes(band_);
    double cycles = 0.0;
    double left = dt;

    while (left > 0.0) {
        const double gap = code - target;
        if (std::fabs(gap) < 1e-12) {
            code = target;
            cycles += tune_.frequency(band_, target) * left;
            break;
        }

        // segment in the direction of travel, and its far boundary
        const double probe = code - 1e-9 * gap / std::fabs(gap);
        const double slope = tune_.slope(band_, probe);
        const double base = tune_.frequency(band_, probe) + slope * (code - probe);
        double boundary = target;
        for (int point : points) {
            const bool between = gap > 0.0 ? (point < code - 1e-9 && point > target)
                                           : (point > code + 1e-9 && point < target);
            if (between && std::fabs(point - code) < std::fabs(boundary - code))
                boundary = point;
        }
        double step = left;
        if (boundary != target) {
            const double reach = -tau_ * std::log((boundary - target) / gap);
            step = std::min(step, reach);
        }

        // f = base + slope (c - code) with c = target + gap exp(-t / tau)
        const double decay = std::exp(-step / tau_);
        cycles += (base + slope * (target - code)) * step + slope * gap * tau_ * (1.0 - decay);
        code = step < left ? boundary : target + gap * decay;
        left -= step;
    }
    return cycles;
}

void Tank::advance(double dt)
{
    if (dt < 0.0)
        throw ModelError("tank: time runs backwards");
    phase_ += integrate(dt, code_);
}

double Tank::phase_after(double dt) const
{
    double code = code_;
    return phase_ + integrate(dt, code);
}

double Tank::time_to_phase(double target) const
{
    if (target <= phase_)
        return 0.0;
    double dt = (target - phase_) / frequency();
    for (int i = 0; i < 50; ++i) {
        double code = code_;
        const double reached = phase_ + integrate(dt, code);
        const double error = target - reached;
        if (std::fabs(error) < 1e-9)
            return dt;
        dt += error / tune_.frequency(band_, code);
    }
    throw ModelError("tank: phase target not reached");
}

}  // namespace ilcm::model
