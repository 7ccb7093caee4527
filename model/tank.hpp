// ------------------------------------------------------------------------
// tank.hpp    LC core phase, band and settling code
// ------------------------------------------------------------------------
#pragma once

#include "params.hpp"

namespace ilcm::model {

// Output phase in cycles. Rising differential crossings sit on whole
// cycles, falling ones on half cycles. The effective code follows CODE
// with one time constant, the bank switches at once.
class Tank {
public:
    Tank(const TuneTable& tune, double dac_tau);

    void start(int band, double code, double phase);
    void set_band(int band);
    void set_code(int code);
    void kick(double cycles) { phase_ += cycles; }

    double phase() const { return phase_; }
    int band() const { return band_; }
    int code() const { return target_; }
    double code_effective() const { return code_; }
    double frequency() const;

    void advance(double dt);
    double phase_after(double dt) const;
    double time_to_phase(double target) const;

private:
    const TuneTable& tune_;
    double tau_;
    int    band_   = 0;
    int    target_ = 0;
    double code_   = 0.0;
    double phase_  = 0.0;

    double integrate(double dt, double& code) const;
};

}  // namespace ilcm::model
