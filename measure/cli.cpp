// ------------------------------------------------------------------------
// cli.cpp    ilcm_measure command line
// ------------------------------------------------------------------------
#include "cli.hpp"

#include "crossings.hpp"
#include "duty.hpp"
#include "error.hpp"
#include "frequency.hpp"
#include "lock.hpp"
#include "power.hpp"
#include "spur.hpp"
#include "tie.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace ilcm::measure {

namespace {

const char* const usage =
    "usage:\n"
    "  ilcm_measure freq --wave F --pos COL [--neg COL] [--level V] --from T --to T\n"
    "  ilcm_measure duty --wave F --pos COL --neg COL --from T --to T\n"
    "  ilcm_measure loop --wave F --pos COL --neg COL --fref HZ --t0 S --cycles N\n"
    "                    --window N --initial-error S [--supply COL --vdd V]\n"
    "                    [--phase-csv FILE]\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// --- Flags --------------------------------------------------------------

class Flags {
public:
    Flags(const std::vector<std::string>& arguments, const std::set<std::string>& allowed)
    {
        for (std::size_t i = 1; i < arguments.size(); i += 2) {
            const std::string& flag = arguments[i];
            if (flag.rfind("--", 0) != 0 || !allowed.count(flag.substr(2)))
                throw UsageError("unknown argument '" + flag + "' for " + arguments[0]);
            if (i + 1 >= arguments.size())
                throw UsageError(flag + " needs a value");
            if (!values_.emplace(flag.substr(2), arguments[i + 1]).second)
                throw UsageError(flag + " given twice");
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    const std::string& text(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("missing --" + name);
        return found->second;
    }

    std::string optional_text(const std::string& name) const
    {
        return has(name) ? text(name) : std::string();
    }

    double number(const std::string& name) const
    {
        const std::string& token = text(name);
        const char* begin = token.c_str();
        char* end = nullptr;
        const double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || !std::isfinite(value))
            throw UsageError("--" + name + " '" + token + "' is not a number (SI units, no suffix)");
        return value;
    }

    double positive(const std::string& name) const
    {
        const double value = number(name);
        if (!(value > 0.0))
            throw UsageError("--" + name + " must be positive");
        return value;
    }

    int count(const std::string& name) const
    {
        const double value = number(name);
        if (value < 1.0 || value > 1e6 || value != std::floor(value))
            throw UsageError("--" + name + " '" + text(name) + "' is not a whole count");
        return static_cast<int>(value);
    }

private:
    std::map<std::string, std::string> values_;
};

// --- Output -------------------------------------------------------------

void figure(std::ostream& out, const char* name, double value, int decimals)
{
    char line[128];
    std::snprintf(line, sizeof line, "%s = %.*f\n", name, decimals, value);
    out << line;
}

double window_from(const Flags& flags, const std::string& from_name, const std::string& to_name,
                   double& to)
{
    const double from = flags.number(from_name);
    to = flags.number(to_name);
    if (!(to > from))
        throw UsageError("--" + to_name + " must be later than --" + from_name);
    return from;
}

// Single-ended signals cross at mid-swing over the window, and
// differential ones at zero.
double default_level(const std::vector<double>& time, const std::vector<double>& value,
                     double from, double to)
{
    double low = 0.0;
    double high = 0.0;
    bool seen = false;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < from || time[i] > to)
            continue;
        low = seen ? std::min(low, value[i]) : value[i];
        high = seen ? std::max(high, value[i]) : value[i];
        seen = true;
    }
    if (!seen)
        throw MeasureError("no sample between --from and --to");
    return 0.5 * (low + high);
}

// --- Subcommands --------------------------------------------------------

void run_freq(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Flags flags(arguments, {"wave", "pos", "neg", "level", "from", "to"});
    double to = 0.0;
    const double from = window_from(flags, "from", "to", to);
    const std::string negative = flags.optional_text("neg");
    const std::string path = flags.text("wave");
    const std::string positive = flags.text("pos");

    const Waveform wave = Waveform::load(path);
    const std::vector<double> signal = wave.difference(positive, negative);
    try {
        double level = 0.0;
        if (flags.has("level"))
            level = flags.number("level");
        else if (negative.empty())
            level = default_level(wave.time(), signal, from, to);

        const std::vector<double> rising
            = crossings(wave.time(), signal, level, Edge::rising, from, to);
        figure(out, "freq_hz", mean_frequency(rising), 1);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

void run_duty(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Flags flags(arguments, {"wave", "pos", "neg", "from", "to"});
    double to = 0.0;
    const double from = window_from(flags, "from", "to", to);
    const std::string path = flags.text("wave");
    const std::string positive = flags.text("pos");
    const std::string negative = flags.text("neg");

    const Waveform wave = Waveform::load(path);
    const std::vector<double> signal = wave.difference(positive, negative);
    try {
        const std::vector<double> rising
            = crossings(wave.time(), signal, 0.0, Edge::rising, from, to);
        const std::vector<double> falling
            = crossings(wave.time(), signal, 0.0, Edge::falling, from, to);
        figure(out, "duty_pct", duty_cycle_pct(rising, falling), 4);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

void run_loop(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Flags flags(arguments, {"wave", "pos", "neg", "fref", "t0", "cycles", "window",
                                  "initial-error", "supply", "vdd", "phase-csv"});
    LockSettings settings;
    settings.fref = flags.positive("fref");
    settings.t0 = flags.number("t0");
    settings.cycles = flags.count("cycles");
    settings.window = flags.count("window");
    settings.initial_error = flags.positive("initial-error");
    if (settings.window < 2 || settings.window > settings.cycles)
        throw UsageError("--window must lie between 2 and --cycles");

    const std::string path = flags.text("wave");
    const std::string positive = flags.text("pos");
    const std::string negative = flags.text("neg");
    const std::string supply = flags.optional_text("supply");
    const std::string csv = flags.optional_text("phase-csv");
    if (flags.has("supply") != flags.has("vdd"))
        throw UsageError("--supply and --vdd go together");
    const double vdd = flags.has("vdd") ? flags.positive("vdd") : 0.0;

    const Waveform wave = Waveform::load(path);
    const std::vector<double> signal = wave.difference(positive, negative);
    const std::vector<double>* current = supply.empty() ? nullptr : &wave.column(supply);

    std::ostringstream figures;
    LockResult lock;
    try {
        const double run_end = settings.t0 + settings.cycles / settings.fref;
        const std::vector<double> rising
            = crossings(wave.time(), signal, 0.0, Edge::rising, wave.time().front(), run_end);
        lock = lock_decision(rising, settings);

        // spur over the window's reference periods
        SpurSettings spur_settings;
        spur_settings.fref = settings.fref;
        spur_settings.start = settings.t0 + (settings.cycles - settings.window) / settings.fref;
        spur_settings.multiple = settings.multiple;
        spur_settings.periods = settings.window;
        const Sidebands spur = reference_spur(wave.time(), signal, spur_settings);

        // jitter of both edges over the window
        std::vector<double> window_rising;
        for (double t : rising)
            if (t >= lock.window_begin && t < lock.window_end)
                window_rising.push_back(t);
        const std::vector<double> window_falling = crossings(
            wave.time(), signal, 0.0, Edge::falling, lock.window_begin, lock.window_end);
        const double jitter = deterministic_jitter(window_rising, window_falling,
                                                   settings.multiple * settings.fref);

        figure(figures, "locked", lock.locked ? 1.0 : 0.0, 0);
        figure(figures, "freq_error_ppm", lock.frequency_error_ppm, 3);
        figure(figures, "phase_spread_ps", lock.phase_spread * 1e12, 4);
        figure(figures, "rest_phase_ps", lock.rest_phase * 1e12, 4);
        figure(figures, "spur_dbc", spur.worst_dbc, 3);
        figure(figures, "spur_low_dbc", spur.low_dbc, 3);
        figure(figures, "spur_high_dbc", spur.high_dbc, 3);
        figure(figures, "dj_ps", jitter * 1e12, 4);

        if (current) {
            const double window_start = spur_settings.start;
            const double power = delivered_power(wave.time(), *current, vdd, window_start, run_end);
            figure(figures, "power_mw", power * 1e3, 4);
        }
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }

    if (!csv.empty()) {
        std::ofstream file(csv);
        file << "cycle,phase_error_ps\n";
        for (std::size_t k = 0; k < lock.phase_error.size(); ++k) {
            char line[64];
            std::snprintf(line, sizeof line, "%zu,%.4f\n", k, lock.phase_error[k] * 1e12);
            file << line;
        }
        file.close();
        if (!file)
            throw MeasureError(csv + ": cannot write phase errors");
    }
    out << figures.str();
}

}  // namespace

// --- Entry --------------------------------------------------------------

int run_cli(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    try {
        if (arguments.empty())
            throw UsageError("no subcommand");

        const std::string& command = arguments[0];
        if (command == "freq")
            run_freq(arguments, out);
        else if (command == "duty")
            run_duty(arguments, out);
        else if (command == "loop")
            run_loop(arguments, out);
        else
            throw UsageError("unknown subcommand '" + command + "'");
        return 0;
    } catch (const UsageError& error) {
        err << "ilcm_measure: " << error.what() << "\n" << usage;
        return 2;
    } catch (const MeasureError& error) {
        err << "ilcm_measure: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace ilcm::measure
