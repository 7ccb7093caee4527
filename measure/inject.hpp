// ------------------------------------------------------------------------
// inject.hpp    injection phase transfer from sparse pulses
// ------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ilcm::measure {

struct InjectSettings {
    double before     = 1.5e-9;   // fit window ending at INJ's rising crossing
    double skip       = 1.0e-9;   // recovery after INJ's falling crossing
    double after      = 1.5e-9;   // fit window after the recovery
    int    min_pulses = 16;
};

// One pulse. theta is the tank phase just before the pulse: the tank
// crossing of the fit before the pulse nearest the pulse centre, less the
// centre, in output radians in (-pi/2, pi/2]. dphi is the output phase
// gained across the pulse, positive when the core advanced.
struct Kick {
    double centre;
    double theta;
    double dphi;
    double dip;       // fraction of the peak amplitude lost
};

// Fit of y = c + amplitude sin 2(theta - theta0).
struct Transfer {
    double c;
    double amplitude;
    double theta0;
    double rms;
};

struct InjectResult {
    std::vector<Kick> kicks;
    double frequency;        // free-running, from the fits before the pulses
    Transfer phase;
    Transfer dip;
    double beta;
    double theta_lock;       // stable zero of the phase transfer
    double steepest;         // nearest point of steepest stabilising slope
    double range_low;        // fraction below the injected frequency held
    double range_high;       // fraction above
    double dip_at_lock;
};

// Kicks of every pulse centred after from. Both crossing polarities count,
// so swapping the tank's two sides changes nothing.
std::vector<Kick> injection_kicks(const std::vector<double>& time,
                                  const std::vector<double>& tank,
                                  const std::vector<double>& pulse_rising,
                                  const std::vector<double>& pulse_falling, double from,
                                  const InjectSettings& settings, double& frequency);

Transfer fit_transfer(const std::vector<double>& theta, const std::vector<double>& value);

// A core whose crossings arrive late after a pulse is advanced by the next
// one when dphi rises with theta, so the stable zero has a positive slope
// and beta = 2 A cos(asin(c / A)). Throws when |c| >= A.
InjectResult injection_transfer(std::vector<Kick> kicks, double frequency,
                                const InjectSettings& settings);

}  // namespace ilcm::measure
