// ------------------------------------------------------------------------
// signals.cpp    synthetic clocks with known answers
// ------------------------------------------------------------------------
#include "signals.hpp"

#include "check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <random>

namespace ilcm::measure::test {

std::vector<double> uneven_grid(double start, double stop, double mean_step, unsigned seed)
{
    std::mt19937 generator(seed);
    std::vector<double> time{start};
    while (time.back() + 1.5 * mean_step < stop) {
        const double u = static_cast<double>(generator()) / 4294967296.0;
        time.push_back(time.back() + mean_step * (0.5 + u));
    }
    time.push_back(stop);
    return time;
}

std::vector<double> sample(const std::vector<double>& time,
                           const std::function<double(double)>& signal)
{
    std::vector<double> values(time.size());
    for (std::size_t i = 0; i < time.size(); ++i)
        values[i] = signal(time[i]);
    return values;
}

Waveform lane_wave(const std::vector<double>& time,
                   const std::function<double(double)>& differential,
                   const std::vector<std::string>& extra_names,
                   const std::vector<std::vector<double>>& extra_columns)
{
    std::vector<double> positive(time.size());
    std::vector<double> negative(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        const double half = 0.5 * differential(time[i]);
        positive[i] = 0.9 + half;
        negative[i] = 0.9 - half;
    }

    std::vector<std::string> names{"time", "v(lanep)", "v(lanen)"};
    std::vector<std::vector<double>> columns{time, positive, negative};
    names.insert(names.end(), extra_names.begin(), extra_names.end());
    columns.insert(columns.end(), extra_columns.begin(), extra_columns.end());
    return Waveform("generated", names, columns);
}

Waveform injection_wave(const InjectionCase& injection, unsigned seed)
{
    const double half_width = 60e-12;
    const double edge = 30e-12;
    const double omega = 2.0 * pi * injection.frequency;
    const double phase0 = 0.7;

    // phase before each pulse, its kick and its dip
    std::vector<double> centre;
    std::vector<double> kick;
    std::vector<double> dip;
    double gained = 0.0;
    for (int i = 0; i < injection.pulses; ++i) {
        const double t = injection.first + i * injection.spacing;
        const double before = omega * t + phase0 + gained;
        const double theta = -before + pi * std::ceil(before / pi - 0.5);
        centre.push_back(t);
        kick.push_back(injection.c + injection.amplitude * std::sin(2.0 * (theta - injection.theta0)));
        dip.push_back(injection.dip0 + injection.dip1 * std::sin(2.0 * (theta - injection.dip_theta)));
        gained += kick.back();
    }

    const double stop = injection.first + injection.pulses * injection.spacing;
    const std::vector<double> time = uneven_grid(0.0, stop, 1.25e-12, seed);
    std::vector<double> positive(time.size());
    std::vector<double> negative(time.size());
    std::vector<double> pulse(time.size());
    std::size_t next = 0;
    gained = 0.0;
    for (std::size_t n = 0; n < time.size(); ++n) {
        const double t = time[n];
        while (next < centre.size() && t >= centre[next] + half_width)
            gained += kick[next++];

        double phase = omega * t + phase0 + gained;
        double amplitude = 0.5;
        double gate = 0.0;
        for (std::size_t i = (next > 0 ? next - 1 : 0); i < std::min(next + 1, centre.size()); ++i) {
            const double x = t - centre[i];
            if (i == next && x > -half_width)
                phase += kick[i] * (x + half_width) / (2.0 * half_width);
            double fall = 0.0;
            if (x > -half_width && x <= half_width)
                fall = (x + half_width) / (2.0 * half_width);
            else if (x > half_width && x <= 300e-12)
                fall = 1.0;
            else if (x > 300e-12 && x < 800e-12)
                fall = (800e-12 - x) / 500e-12;
            amplitude -= 0.5 * dip[i] * fall;
            const double slope = (half_width + 0.5 * edge - std::abs(x)) / edge;
            gate = std::max(gate, 1.8 * std::clamp(slope, 0.0, 1.0));
        }
        const double value = amplitude * std::sin(phase);
        positive[n] = 1.2 + 0.5 * value;
        negative[n] = 1.2 - 0.5 * value;
        pulse[n] = gate;
    }
    return Waveform("generated", {"time", "v(outp)", "v(outn)", "v(inj)"},
                    {time, positive, negative, pulse});
}

double clock_shape(double phase)
{
    return 0.4 * std::tanh(3.0 * std::sin(phase));
}

void write_wrdata(const std::string& path, const Waveform& wave)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw Failure{"cannot write " + path};

    std::vector<const std::vector<double>*> columns;
    for (const std::string& name : wave.names()) {
        std::fprintf(file, " %-16s", name.c_str());
        columns.push_back(&wave.column(name));
    }
    std::fprintf(file, "\n");

    for (std::size_t i = 0; i < wave.size(); ++i) {
        for (const std::vector<double>* column : columns)
            std::fprintf(file, " % .8e", (*column)[i]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

}  // namespace ilcm::measure::test
