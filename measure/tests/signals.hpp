// ------------------------------------------------------------------------
// signals.hpp    synthetic clocks with known answers
// ------------------------------------------------------------------------
#pragma once

#include "waveform.hpp"

#include <functional>
#include <string>
#include <vector>

namespace ilcm::measure::test {

constexpr double pi = 3.14159265358979323846;

// Steps drawn uniformly from 0.5 to 1.5 times mean_step, ending on stop.
std::vector<double> uneven_grid(double start, double stop, double mean_step, unsigned seed);

std::vector<double> sample(const std::vector<double>& time,
                           const std::function<double(double)>& signal);

// Columns time, v(lanep), v(lanen) around a 0.9 V common mode, with
// v(lanep) - v(lanen) = differential(t), plus extra named columns.
Waveform lane_wave(const std::vector<double>& time,
                   const std::function<double(double)>& differential,
                   const std::vector<std::string>& extra_names = {},
                   const std::vector<std::vector<double>>& extra_columns = {});

// Clock shape with finite edges, odd in its argument.
double clock_shape(double phase);

// Same layout as ngspice wrdata with wr_singlescale and wr_vecnames.
void write_wrdata(const std::string& path, const Waveform& wave);

}  // namespace ilcm::measure::test
