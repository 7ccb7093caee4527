// ------------------------------------------------------------------------
// noise.hpp    random jitter estimate and seeded time-domain noise
// ------------------------------------------------------------------------
#pragma once

#include "params.hpp"

#include <random>

namespace ilcm::model {

struct JitterEstimate {
    double osc_s;
    double inj_s;
    double dac_s;
    double buf_s;
    double total_s;
};

// Integrated from low to high offset, reference excluded. beta is the
// injection's correction a reference period.
JitterEstimate random_jitter(const Params& params, double beta, double low_hz = 10e3,
                             double high_hz = 100e6);

// Core phase noise in rad^2/Hz, single-sided, at an offset
double osc_phase_noise(const Noise& noise, double offset_hz);

// Sampled noise for a run: white frequency noise of the core and the DAC
// as a phase random walk, and white timing noise on each injection edge.
// The core's 1/f^3 part is left out here and kept in the estimate.
class NoiseSource {
public:
    NoiseSource(const Noise& noise, unsigned long long seed);

    double phase_walk(double dt);   // cycles over dt
    double edge_time();             // seconds
    double buffer_time();           // seconds

private:
    std::mt19937_64 generator_;
    std::normal_distribution<double> normal_{0.0, 1.0};
    double diffusion_;               // cycles^2 a second
    double edge_s_;
    double buffer_s_;
};

}  // namespace ilcm::model
