// ------------------------------------------------------------------------
// injection.cpp    injection phase transfer and the tank's theta
// ------------------------------------------------------------------------
#include "injection.hpp"

#include "error.hpp"

#include <cmath>

namespace ilcm::model {

namespace {
constexpr double pi = 3.14159265358979323846;
}

double wrap_theta(double theta)
{
    double wrapped = theta - pi * std::round(theta / pi);
    if (wrapped <= -pi / 2.0)
        wrapped += pi;
    return wrapped;
}

double tank_theta(double phase_cycles)
{
    const double crossing = std::round(2.0 * phase_cycles) / 2.0;
    return wrap_theta(2.0 * pi * (crossing - phase_cycles));
}

Injection::Injection(double c, double amplitude, double theta0)
    : c_(c), amplitude_(amplitude), theta0_(theta0)
{
    if (!(amplitude > 0.0) || std::fabs(c) >= amplitude)
        throw ModelError("injection: the transfer has no stable point (|c| >= A)");
}

Injection::Injection(const Params& params)
    : Injection(params.inj_c, params.inj_a, params.inj_theta0)
{
}

double Injection::kick(double theta) const
{
    return c_ + amplitude_ * std::sin(2.0 * (theta - theta0_));
}

double Injection::slope(double theta) const
{
    return 2.0 * amplitude_ * std::cos(2.0 * (theta - theta0_));
}

// zero on the rising side of the sine, where a late tank is advanced
double Injection::stable_point() const
{
    return wrap_theta(theta0_ - 0.5 * std::asin(c_ / amplitude_));
}

}  // namespace ilcm::model
