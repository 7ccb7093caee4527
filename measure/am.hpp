// ------------------------------------------------------------------------
// am.hpp    amplitude modulation of a differential clock
// ------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ilcm::measure {

struct Peak {
    double time;
    double value;
};

// Largest value in (from, to), refined by a parabola through the three
// samples at the top.
Peak largest_between(const std::vector<double>& time, const std::vector<double>& value,
                     double from, double to);

// Largest value of each cycle that starts with a rising zero crossing in
// [from, to) and ends with the next one.
std::vector<Peak> cycle_peaks(const std::vector<double>& time, const std::vector<double>& value,
                              double from, double to);

// Sideband of the peak amplitude's component at frequency, 20 log10(A1 / (2 A0)).
double am_sideband_dbc(const std::vector<Peak>& peaks, double frequency);

}  // namespace ilcm::measure
