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

// Free-running tank receiving sparse injection pulses. Pulse i is centred
// at first + i spacing and is 120 ps wide on INJ (0 to 1.8 V). Across it
// the tank's phase ramps up by c + amplitude sin 2(theta_i - theta0), where
// theta_i is the tank crossing nearest the centre less the centre before
// the pulse, in output radians. The amplitude falls by dip0 + dip1
// sin 2(theta_i - dip_theta) and recovers from 300 to 800 ps after the
// centre. Columns time, v(outp), v(outn), v(inj).
struct InjectionCase {
    double frequency = 3.98e9;
    double spacing   = 4.1e-9;
    double first     = 3e-9;
    int    pulses    = 24;
    double c         = 0.03;
    double amplitude = 0.12;
    double theta0    = 0.4;
    double dip0      = 0.06;
    double dip1      = 0.03;
    double dip_theta = 0.2;
};

Waveform injection_wave(const InjectionCase& injection, unsigned seed);

// Clock shape with finite edges, odd in its argument.
double clock_shape(double phase);

// Same layout as ngspice wrdata with wr_singlescale and wr_vecnames.
void write_wrdata(const std::string& path, const Waveform& wave);

}  // namespace ilcm::measure::test
