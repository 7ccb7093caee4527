// ------------------------------------------------------------------------
// injection.hpp    injection phase transfer and the tank's theta
// ------------------------------------------------------------------------
#pragma once

#include "params.hpp"

namespace ilcm::model {

// theta is the tank crossing nearest the pulse centre, of either polarity,
// less the centre, in output radians in (-pi/2, pi/2]. Positive theta is
// a late tank, and a positive kick advances it.
double tank_theta(double phase_cycles);

class Injection {
public:
    Injection(double c, double amplitude, double theta0);
    explicit Injection(const Params& params);

    double kick(double theta) const;
    double slope(double theta) const;
    double stable_point() const;
    double beta() const { return slope(stable_point()); }

private:
    double c_;
    double amplitude_;
    double theta0_;
};

double wrap_theta(double theta);

}  // namespace ilcm::model
