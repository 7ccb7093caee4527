// ------------------------------------------------------------------------
// signals.cpp    synthetic clocks with known answers
// ------------------------------------------------------------------------
#include "signals.hpp"

#include "check.hpp"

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
