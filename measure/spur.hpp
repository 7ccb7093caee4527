// ------------------------------------------------------------------------
// spur.hpp    reference sidebands of the output carrier
// ------------------------------------------------------------------------
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace ilcm::measure {

struct Sidebands {
    double low_dbc;     // carrier - fref
    double high_dbc;    // carrier + fref
    double worst_dbc;   // larger of the two
};

struct SpurSettings {
    double fref             = 250e6;
    double start            = 0.0;
    int    multiple         = 16;   // carrier = multiple * fref
    int    periods          = 16;   // reference periods in the record
    int    points_per_cycle = 64;   // per carrier period
};

// Uniform samples start + m * step, m = 0 .. count - 1, by linear interpolation.
std::vector<double> resample(const std::vector<double>& time, const std::vector<double>& value,
                             double start, double step, std::size_t count);

// DFT of samples at `bin` cycles per record.
std::complex<double> dft_bin(const std::vector<double>& samples, long bin);

Sidebands reference_spur(const std::vector<double>& time, const std::vector<double>& value,
                         const SpurSettings& settings);

}  // namespace ilcm::measure
