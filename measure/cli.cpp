// ------------------------------------------------------------------------
// cli.cpp    ilcm_measure command line
// ------------------------------------------------------------------------
#include "cli.hpp"

#include "am.hpp"
#include "crossings.hpp"
#include "duty.hpp"
#include "error.hpp"
#include "frequency.hpp"
#include "inject.hpp"
#include "lock.hpp"
#include "noise.hpp"
#include "phase.hpp"
#include "power.hpp"
#include "spur.hpp"
#include "tie.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace ilcm::measure {

namespace {

constexpr double pi = 3.14159265358979323846;

const char* const usage =
    "usage:\n"
    "  ilcm_measure freq --wave F --pos COL [--neg COL] [--level V] --from T --to T\n"
    "  ilcm_measure duty --wave F --pos COL --neg COL --from T --to T\n"
    "  ilcm_measure loop --wave F --pos LANEP --neg LANEN --ref COL --ref-level V\n"
    "                    --fref HZ --cycles N --window N --step-cycle K --step S\n"
    "                    --beta B [--change-limit S]\n"
    "                    [--tank-pos COL --tank-neg COL --inj COL --inj-level V\n"
    "                     [--steepest S]]\n"
    "                    [--code C5,C4,C3,C2,C1,C0 --code-level V]\n"
    "                    [--supply COL --vdd V] [--phase-csv F]\n"
    "  ilcm_measure rest --wave F --pos LANEP --neg LANEN --ref COL --ref-level V\n"
    "                    --fref HZ --cycles N --window N [--nodes COL,...]\n"
    "                    [--tank-pos COL --tank-neg COL --inj COL --inj-level V]\n"
    "                    [--code C5,C4,C3,C2,C1,C0 --code-level V]\n"
    "                    [--supply COL --vdd V] [--phase-csv F]\n"
    "  ilcm_measure edges --wave F --col COL --level V --from T --to T --min N\n"
    "  ilcm_measure inject --wave F --pos OUTP --neg OUTN --inj INJ --inj-level V\n"
    "                      [--from T] [--fout-nominal HZ] [--before T] [--skip T]\n"
    "                      [--after T]\n"
    "  ilcm_measure isf --wave F --pos OUTP --neg OUTN --first T --spacing T --count N\n"
    "                   --charge Q [--settle T] [--order N] [--table F]\n"
    "  ilcm_measure phasenoise --plan F [--sources F]\n"
    "  ilcm_measure edgenoise --plan F [--sources F]\n"
    "  ilcm_measure density --table F --from HZ --to HZ [--devices P,...]\n";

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

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// Ends within a part in 1e9 of the window count as covered, because a
// window that ends on the simulator's stop time can miss it by rounding.
void require_cover(const Waveform& wave, double from, double to)
{
    const double slack = 1e-9 * std::abs(to - from);
    if (wave.time().front() > from + slack || wave.time().back() < to - slack)
        throw MeasureError("the waveform runs from " + number_text(wave.time().front())
                           + " s to " + number_text(wave.time().back())
                           + " s and does not cover the window " + number_text(from) + " s to "
                           + number_text(to) + " s");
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
        require_cover(wave, from, to);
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
        require_cover(wave, from, to);
        const std::vector<double> rising
            = crossings(wave.time(), signal, 0.0, Edge::rising, from, to);
        const std::vector<double> falling
            = crossings(wave.time(), signal, 0.0, Edge::falling, from, to);
        figure(out, "duty_pct", duty_cycle_pct(rising, falling), 4);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

// v(x) becomes x, and any other character than a letter or a digit an
// underscore, so the figure name suits the result table.
std::string figure_name(const std::string& prefix, const std::string& column)
{
    std::string name = column;
    if (name.size() > 3 && (name[0] == 'v' || name[0] == 'V') && name[1] == '('
        && name.back() == ')')
        name = name.substr(2, name.size() - 3);

    std::string result = prefix;
    for (char c : name) {
        const bool plain = std::isalnum(static_cast<unsigned char>(c)) != 0;
        if (plain)
            result += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        else if (result.back() != '_')
            result += '_';
    }
    while (result.back() == '_')
        result.pop_back();
    return result;
}

// --- Loop ---------------------------------------------------------------

struct LoopInput {
    std::string path;
    std::string positive;
    std::string negative;
    std::string reference;
    double      reference_level;
    int         cycles;
    std::string tank_positive;
    std::string tank_negative;
    std::string injection;
    double      injection_level;
    std::vector<std::string> code;
    double      code_level;
    std::string supply;
    double      vdd;
    std::string csv;
    std::vector<std::string> nodes;
};

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        items.push_back(item);
    return items;
}

void loop_step_input(const Flags& flags, LockSettings& settings, int cycles)
{
    settings.step_cycle = flags.count("step-cycle");
    settings.step = flags.number("step");
    settings.beta = flags.number("beta");
    if (!(settings.beta > 0.0 && settings.beta < 1.0))
        throw UsageError("--beta must lie between 0 and 1");
    if (flags.has("change-limit"))
        settings.change_limit = flags.positive("change-limit");
    if (settings.step_cycle < 4 || settings.step_cycle + settings.window >= cycles)
        throw UsageError("--step-cycle must leave four settle cycles before it and --window "
                         "cycles after it within --cycles");
    if (settings.step == 0.0)
        throw UsageError("--step must not be zero");
}

// A rest run has no step, so it takes no step, beta or steepest point.
LoopInput loop_input(const Flags& flags, LockSettings& settings, bool rest)
{
    LoopInput input;
    input.path = flags.text("wave");
    input.positive = flags.text("pos");
    input.negative = flags.text("neg");
    input.reference = flags.text("ref");
    input.reference_level = flags.number("ref-level");
    settings.fref = flags.positive("fref");
    input.cycles = flags.count("cycles");
    settings.window = flags.count("window");
    if (settings.window < 2)
        throw UsageError("--window must be at least 2");
    if (rest) {
        if (settings.window >= input.cycles)
            throw UsageError("--window must be shorter than --cycles");
        if (flags.has("nodes"))
            input.nodes = split_list(flags.text("nodes"));
    } else {
        loop_step_input(flags, settings, input.cycles);
    }


    const bool tank = flags.has("tank-pos") || flags.has("tank-neg") || flags.has("inj")
                      || flags.has("inj-level");
    if (tank) {
        input.tank_positive = flags.text("tank-pos");
        input.tank_negative = flags.text("tank-neg");
        input.injection = flags.text("inj");
        input.injection_level = flags.number("inj-level");
    }
    if (!rest && flags.has("steepest")) {
        if (!tank)
            throw UsageError("--steepest needs --tank-pos, --tank-neg, --inj and --inj-level");
        settings.has_steepest = true;
        settings.steepest = flags.number("steepest");
    }

    if (flags.has("code") != flags.has("code-level"))
        throw UsageError("--code and --code-level go together");
    if (flags.has("code")) {
        input.code = split_list(flags.text("code"));
        if (input.code.size() != 6)
            throw UsageError("--code takes six columns, bit 5 first");
        input.code_level = flags.number("code-level");
    }

    if (flags.has("supply") != flags.has("vdd"))
        throw UsageError("--supply and --vdd go together");
    input.supply = flags.optional_text("supply");
    input.vdd = flags.has("vdd") ? flags.positive("vdd") : 0.0;
    input.csv = flags.optional_text("phase-csv");
    return input;
}

// Reference edges 0 to cycles, the last closing cycle cycles - 1.
std::vector<double> reference_edges(const Waveform& wave, const LoopInput& input)
{
    const std::vector<double>& reference = wave.column(input.reference);
    std::vector<double> edges = crossings(wave.time(), reference, input.reference_level,
                                          Edge::rising, wave.time().front(), wave.time().back());
    if (static_cast<int>(edges.size()) < input.cycles + 1)
        throw MeasureError("loop: " + std::to_string(edges.size()) + " reference edges in "
                           + input.reference + ", expected " + std::to_string(input.cycles + 1)
                           + " to close " + std::to_string(input.cycles) + " cycles");
    edges.resize(input.cycles + 1);
    return edges;
}

struct CycleLine {
    CycleRecord record;
    double      jitter;
};

// The cycle table goes to the report and, as CSV, to a file.
struct CycleFormat {
    const char* head;
    const char* tank;
    const char* code;
    const char* jitter;
};

constexpr CycleFormat table_format{"cycle %3zu  ref_ns %9.4f  phase_ps %8.3f", "  tank_ps %7.2f",
                                   "  code %2d", "  dj_ps %6.2f\n"};
constexpr CycleFormat csv_format{"%zu,%.4f,%.4f", ",%.4f", ",%d", ",%.4f\n"};

std::string cycle_text(const CycleFormat& format, std::size_t k, const CycleLine& line, bool tank,
                       bool code)
{
    char text[160];
    int used = std::snprintf(text, sizeof text, format.head, k, line.record.reference * 1e9,
                             line.record.phase * 1e12);
    if (tank)
        used += std::snprintf(text + used, sizeof text - used, format.tank,
                              line.record.tank_phase * 1e12);
    if (code)
        used += std::snprintf(text + used, sizeof text - used, format.code, line.record.code);
    std::snprintf(text + used, sizeof text - used, format.jitter, line.jitter * 1e12);
    return text;
}

void print_cycles(std::ostream& out, const std::vector<CycleLine>& lines, bool tank, bool code)
{
    for (std::size_t k = 0; k < lines.size(); ++k)
        out << cycle_text(table_format, k, lines[k], tank, code);
}

void write_cycles(const std::string& path, const std::vector<CycleLine>& lines, bool tank,
                  bool code)
{
    std::ofstream file(path);
    file << "cycle,ref_ns,phase_ps" << (tank ? ",tank_ps" : "") << (code ? ",code" : "")
         << ",dj_ps\n";
    for (std::size_t k = 0; k < lines.size(); ++k)
        file << cycle_text(csv_format, k, lines[k], tank, code);
    file.close();
    if (!file)
        throw MeasureError(path + ": cannot write the cycle table");
}

// loop judges lock after the step, rest prints how far a run with no step
// still moves over its last window, with the mean of each node there.
void run_loop(const std::vector<std::string>& arguments, std::ostream& out)
{
    const bool rest = arguments[0] == "rest";
    std::set<std::string> allowed{"wave", "pos",     "neg",  "ref",        "ref-level",
                                  "fref", "cycles",  "window", "tank-pos", "tank-neg",
                                  "inj",  "inj-level", "code", "code-level", "supply",
                                  "vdd",  "phase-csv"};
    if (rest)
        allowed.insert("nodes");
    else
        allowed.insert({"step-cycle", "step", "beta", "change-limit", "steepest"});
    const Flags flags(arguments, allowed);
    LockSettings settings;
    const LoopInput input = loop_input(flags, settings, rest);
    const bool tank = !input.tank_positive.empty();
    const bool code = !input.code.empty();
    const double period = 1.0 / (settings.multiple * settings.fref);

    const Waveform wave = Waveform::load(input.path);
    std::ostringstream report;
    std::vector<CycleLine> lines;
    try {
        const std::vector<double>& time = wave.time();
        const std::vector<double> lane = wave.difference(input.positive, input.negative);
        const std::vector<double> reference = reference_edges(wave, input);
        const double window_start = reference[input.cycles - settings.window];
        const double window_end = reference[input.cycles];

        // --- Phases per cycle --------------------------------------------

        const std::vector<LanePhase> lane_phase = lane_phases(
            reference, crossings(time, lane, 0.0, Edge::rising, time.front(), time.back()),
            period);

        std::vector<double> tank_phase(input.cycles, std::numeric_limits<double>::quiet_NaN());
        std::vector<double> tank_signal;
        if (tank) {
            tank_signal = wave.difference(input.tank_positive, input.tank_negative);
            const std::vector<double>& injection = wave.column(input.injection);
            const std::vector<double> centres = pulse_centres(
                crossings(time, injection, input.injection_level, Edge::rising, time.front(),
                          time.back()),
                crossings(time, injection, input.injection_level, Edge::falling, time.front(),
                          time.back()));
            std::vector<double> tank_crossings
                = crossings(time, tank_signal, 0.0, Edge::rising, time.front(), time.back());
            const std::vector<double> falling
                = crossings(time, tank_signal, 0.0, Edge::falling, time.front(), time.back());
            tank_crossings.insert(tank_crossings.end(), falling.begin(), falling.end());
            std::sort(tank_crossings.begin(), tank_crossings.end());
            tank_phase = tank_phases(reference, centres, tank_crossings, period);
        }

        std::vector<int> codes(input.cycles, -1);
        if (code) {
            std::vector<const std::vector<double>*> bits;
            for (const std::string& name : input.code)
                bits.push_back(&wave.column(name));
            codes = sample_codes(time, bits, input.code_level, reference);
        }

        std::vector<CycleRecord> records;
        for (int k = 0; k < input.cycles; ++k) {
            const CycleRecord record{reference[k], lane_phase[k].phase, tank_phase[k], codes[k]};
            records.push_back(record);
            lines.push_back({record, lane_phase[k].jitter});
        }

        // --- Decision ----------------------------------------------------

        LockResult lock{};
        RestResult still{};
        if (rest)
            still = rest_drift(records, settings);
        else
            lock = lock_decision(records, settings);

        // --- Spectrum, jitter, amplitude ---------------------------------

        SpurSettings spur_settings;
        spur_settings.fref = settings.fref;
        spur_settings.start = window_start;
        spur_settings.multiple = settings.multiple;
        spur_settings.periods = settings.window;
        const Sidebands spur = reference_spur(time, lane, spur_settings);

        const std::size_t worst = worst_period(lane_phase, input.cycles - settings.window);

        const double am_lane
            = am_sideband_dbc(cycle_peaks(time, lane, window_start, window_end), settings.fref);

        if (rest) {
            figure(report, "rest_max_change_ps", still.max_change * 1e12, 4);
            figure(report, "rest_mean_change_ps", still.mean_change * 1e12, 4);
            const int last = input.cycles - 1;
            const int earlier = last - settings.window;
            for (const std::string& node : input.nodes) {
                const std::vector<double>& value = wave.column(node);
                const double now = time_average(time, value, reference[last], reference[last + 1]);
                const double before
                    = time_average(time, value, reference[earlier], reference[earlier + 1]);
                figure(report, (figure_name("", node) + "_v").c_str(), now, 5);
                figure(report, (figure_name("", node) + "_change_mv").c_str(),
                       (now - before) * 1e3, 4);
            }
        } else {
            figure(report, "locked", lock.locked ? 1.0 : 0.0, 0);
            figure(report, "settled", lock.settled ? 1.0 : 0.0, 0);
            figure(report, "step_applied_ps", lock.step_applied * 1e12, 3);
            figure(report, "step_response_ps", lock.step_response * 1e12, 3);
            figure(report, "recovery", lock.recovery, 4);
            if (std::isfinite(lock.decay_ratio))
                figure(report, "decay_ratio", lock.decay_ratio, 4);
            figure(report, "last_change_ps", lock.last_change * 1e12, 4);
            figure(report, "phase_before_ps", lock.phase_before * 1e12, 3);
            figure(report, "rest_before_ps", lock.rest_before * 1e12, 3);
            figure(report, "rest_phase_ps", lock.rest_phase * 1e12, 3);
            if (tank)
                figure(report, "tank_rest_ps", lock.tank_rest * 1e12, 3);
            if (settings.has_steepest)
                figure(report, "rest_offset_ps", lock.rest_offset * 1e12, 3);
        }
        figure(report, "spur_dbc", spur.worst_dbc, 3);
        figure(report, "spur_low_dbc", spur.low_dbc, 3);
        figure(report, "spur_high_dbc", spur.high_dbc, 3);
        figure(report, "dj_ps", lane_phase[worst].jitter * 1e12, 4);
        figure(report, "dj_period", static_cast<double>(worst), 0);
        if (tank) {
            const double am_tank = am_sideband_dbc(
                cycle_peaks(time, tank_signal, window_start, window_end), settings.fref);
            figure(report, "am_tank_dbc", am_tank, 2);
        }
        figure(report, "am_lane_dbc", am_lane, 2);
        if (!input.supply.empty()) {
            const double power
                = delivered_power(time, wave.column(input.supply), input.vdd, window_start, window_end);
            figure(report, "power_mw", power * 1e3, 4);
        }
        figure(report, "freq_error_ppm",
               rest ? still.frequency_error_ppm : lock.frequency_error_ppm, 3);
    } catch (const MeasureError& error) {
        throw MeasureError(input.path + ": " + error.what());
    }

    if (!input.csv.empty())
        write_cycles(input.csv, lines, tank, code);
    print_cycles(out, lines, tank, code);
    out << report.str();
}

// --- Edges --------------------------------------------------------------

void run_edges(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Flags flags(arguments, {"wave", "col", "level", "from", "to", "min"});
    double to = 0.0;
    const double from = window_from(flags, "from", "to", to);
    const std::string path = flags.text("wave");
    const std::string column = flags.text("col");
    const double level = flags.number("level");
    const int minimum = flags.count("min");

    const Waveform wave = Waveform::load(path);
    try {
        require_cover(wave, from, to);
        const std::size_t count
            = crossings(wave.time(), wave.column(column), level, Edge::rising, from, to).size();
        if (static_cast<int>(count) < minimum)
            throw MeasureError("edges: " + column + " has " + std::to_string(count)
                               + " rising crossings of " + number_text(level)
                               + " V in the window, expected at least " + std::to_string(minimum));
        figure(out, figure_name("edges_", column).c_str(), static_cast<double>(count), 0);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

// --- Injection transfer -------------------------------------------------

void run_inject(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Flags flags(arguments, {"wave", "pos", "neg", "inj", "inj-level", "from",
                                  "fout-nominal", "before", "skip", "after"});
    const std::string path = flags.text("wave");
    const std::string positive = flags.text("pos");
    const std::string negative = flags.text("neg");
    const std::string injection = flags.text("inj");
    const double level = flags.number("inj-level");
    const double from
        = flags.has("from") ? flags.number("from") : -std::numeric_limits<double>::infinity();
    InjectSettings settings;
    if (flags.has("before"))
        settings.before = flags.positive("before");
    if (flags.has("skip"))
        settings.skip = flags.positive("skip");
    if (flags.has("after"))
        settings.after = flags.positive("after");
    const double nominal = flags.has("fout-nominal") ? flags.positive("fout-nominal") : 0.0;

    const Waveform wave = Waveform::load(path);
    std::ostringstream report;
    try {
        const std::vector<double>& time = wave.time();
        const std::vector<double> tank = wave.difference(positive, negative);
        const std::vector<double>& pulse = wave.column(injection);
        double frequency = 0.0;
        const std::vector<Kick> kicks = injection_kicks(
            time, tank, crossings(time, pulse, level, Edge::rising, time.front(), time.back()),
            crossings(time, pulse, level, Edge::falling, time.front(), time.back()), from,
            settings, frequency);

        for (const Kick& kick : kicks) {
            char line[128];
            std::snprintf(line, sizeof line,
                          "pulse  centre_ns %9.4f  theta_rad % .4f  dphi_rad % .5f  dip_pct %6.2f\n",
                          kick.centre * 1e9, kick.theta, kick.dphi, kick.dip * 100.0);
            report << line;
        }

        const InjectResult fit = injection_transfer(kicks, frequency, settings);
        const double radian = 1.0 / (2.0 * pi * (nominal > 0.0 ? nominal : frequency));
        figure(report, "pulses", static_cast<double>(kicks.size()), 0);
        figure(report, "free_freq_hz", fit.frequency, 1);
        figure(report, "c_rad", fit.phase.c, 5);
        figure(report, "a_rad", fit.phase.amplitude, 5);
        figure(report, "theta0_rad", fit.phase.theta0, 5);
        figure(report, "beta", fit.beta, 5);
        figure(report, "c_over_a", fit.phase.c / fit.phase.amplitude, 4);
        figure(report, "theta_lock_ps", fit.theta_lock * radian * 1e12, 3);
        figure(report, "steepest_ps", fit.steepest * radian * 1e12, 3);
        figure(report, "lock_range_low_pct", fit.range_low * 100.0, 4);
        figure(report, "lock_range_high_pct", fit.range_high * 100.0, 4);
        figure(report, "dip_pct", fit.dip_at_lock * 100.0, 3);
        figure(report, "fit_rms_rad", fit.phase.rms, 5);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
    out << report.str();
}


// --- Noise --------------------------------------------------------------

class PlanReader {
public:
    explicit PlanReader(const std::string& path) : path_(path)
    {
        std::ifstream file(path);
        if (!file)
            throw MeasureError(path + ": cannot open plan");
        std::string line;
        std::size_t number = 0;
        while (std::getline(file, line)) {
            ++number;
            const std::size_t hash = line.find('#');
            if (hash != std::string::npos)
                line.erase(hash);
            std::istringstream stream(line);
            std::vector<std::string> tokens;
            std::string token;
            while (stream >> token)
                tokens.push_back(token);
            if (!tokens.empty())
                lines_.push_back({number, tokens});
        }
        if (lines_.empty())
            throw MeasureError(path + ": plan is empty");
    }

    struct Line {
        std::size_t number;
        std::vector<std::string> tokens;
    };

    const std::vector<Line>& lines() const { return lines_; }

    std::string where(const Line& line) const
    {
        return path_ + ":" + std::to_string(line.number) + ": ";
    }

    double number(const Line& line, std::size_t index) const
    {
        double value = 0.0;
        const char* begin = line.tokens[index].c_str();
        char* end = nullptr;
        value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || !std::isfinite(value))
            throw MeasureError(where(line) + "'" + line.tokens[index] + "' is not a number");
        return value;
    }

    void need(const Line& line, std::size_t count, const char* form) const
    {
        if (line.tokens.size() < count)
            throw MeasureError(where(line) + "expected '" + form + "'");
    }

    void exactly(const Line& line, std::size_t count, const char* form) const
    {
        if (line.tokens.size() != count)
            throw MeasureError(where(line) + "expected '" + form + "'");
    }

private:
    std::string path_;
    std::vector<Line> lines_;
};

std::vector<std::string> rest_of(const PlanReader::Line& line, std::size_t from)
{
    return std::vector<std::string>(line.tokens.begin() + static_cast<long>(from), line.tokens.end());
}

std::string offset_tag(double offset)
{
    char text[32];
    if (offset >= 1e6)
        std::snprintf(text, sizeof text, "%gmhz", offset / 1e6);
    else
        std::snprintf(text, sizeof text, "%gkhz", offset / 1e3);
    return text;
}

void write_sources(const std::string& path, const std::vector<std::pair<std::string, std::map<std::string, double>>>& parts)
{
    std::ofstream file(path);
    for (const auto& [part, sources] : parts) {
        double total = 0.0;
        for (const auto& [name, value] : sources)
            total += value;
        std::vector<std::pair<double, std::string>> order;
        for (const auto& [name, value] : sources)
            order.push_back({value, name});
        std::sort(order.rbegin(), order.rend());
        for (const auto& [value, name] : order) {
            char line[200];
            std::snprintf(line, sizeof line, "%-8s %6.2f%%  %s\n", part.c_str(),
                          total > 0.0 ? 100.0 * value / total : 0.0, name.c_str());
            file << line;
        }
    }
    file.close();
    if (!file)
        throw MeasureError(path + ": cannot write the source list");
}

void run_isf(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Flags flags(arguments, {"wave", "pos", "neg", "first", "spacing", "count", "charge",
                                  "settle", "order", "table"});
    const std::string path = flags.text("wave");
    const double first = flags.positive("first");
    const double spacing = flags.positive("spacing");
    const int count = flags.count("count");
    const double charge = flags.number("charge");
    if (charge == 0.0)
        throw UsageError("--charge must not be zero");
    KickSettings settings;
    if (flags.has("settle"))
        settings.settle = flags.positive("settle");
    if (flags.has("order"))
        settings.drift_order = flags.count("order");

    const Waveform wave = Waveform::load(path);
    std::ostringstream report;
    std::vector<KickPhase> kicks;
    try {
        const std::vector<double>& time = wave.time();
        const std::vector<double> tank = wave.difference(flags.text("pos"), flags.text("neg"));
        std::vector<double> kick_times;
        for (int k = 0; k < count; ++k)
            kick_times.push_back(first + k * spacing);
        double period = 0.0;
        double residual = 0.0;
        kicks = kick_phases(crossings(time, tank, 0.0, Edge::rising, time.front(), time.back()),
                            crossings(time, tank, 0.0, Edge::falling, time.front(), time.back()),
                            kick_times, settings, period, residual);

        double squares = 0.0;
        for (const KickPhase& kick : kicks) {
            char line[128];
            std::snprintf(line, sizeof line, "kick  time_ns %9.4f  theta_rad %7.4f  dphi_mrad % .5f\n",
                          kick.time * 1e9, kick.theta, kick.dphi * 1e3);
            report << line;
            squares += std::pow(kick.dphi / charge, 2);
        }
        figure(report, "isf_freq_hz", 1.0 / period, 1);
        figure(report, "isf_residual_fs", residual * 1e15, 3);
        figure(report, "isf_rms_rad_per_pc", std::sqrt(squares / kicks.size()) * 1e-12, 4);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }

    if (flags.has("table")) {
        std::ofstream table(flags.text("table"));
        table << "# theta_rad isf_rad_per_c\n";
        char line[64];
        for (const KickPhase& kick : kicks) {
            std::snprintf(line, sizeof line, "%.6f %.6e\n", kick.theta, kick.dphi / charge);
            table << line;
        }
        table.close();
        if (!table)
            throw MeasureError(flags.text("table") + ": cannot write the ISF table");
    }
    out << report.str();
}

void read_isf(const std::string& path, std::vector<double>& theta, std::vector<double>& value)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open ISF table");
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream stream(line);
        double t = 0.0;
        double h = 0.0;
        std::string extra;
        if (!(stream >> t >> h) || (stream >> extra) || !std::isfinite(t) || !std::isfinite(h))
            throw MeasureError(path + ":" + std::to_string(number) + ": expected 'theta isf'");
        theta.push_back(t);
        value.push_back(h);
    }
    if (theta.empty())
        throw MeasureError(path + ": no ISF points");
}

void run_phasenoise(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Flags flags(arguments, {"plan", "sources"});
    const PlanReader plan(flags.text("plan"));

    double carrier = 0.0;
    Fourier isf;
    bool have_isf = false;
    std::vector<TankPoint> tank;
    std::vector<SlowGroup> groups;
    std::vector<double> offsets;
    for (const auto& line : plan.lines()) {
        const std::string& key = line.tokens[0];
        if (key == "carrier") {
            plan.exactly(line, 2, "carrier HZ");
            carrier = plan.number(line, 1);
        } else if (key == "isf") {
            plan.exactly(line, 3, "isf FILE HARMONICS");
            std::vector<double> theta;
            std::vector<double> value;
            read_isf(line.tokens[1], theta, value);
            isf = fit_fourier(theta, value, static_cast<int>(plan.number(line, 2)));
            have_isf = true;
        } else if (key == "tank") {
            plan.exactly(line, 3, "tank THETA FILE");
            tank.push_back({plan.number(line, 1), load_noise_table(line.tokens[2])});
        } else if (key == "group") {
            plan.need(line, 5, "group NAME SENSITIVITY FILE PREFIX...");
            const double sensitivity = plan.number(line, 2);
            auto found = std::find_if(groups.begin(), groups.end(),
                                      [&](const SlowGroup& g) { return g.name == line.tokens[1]; });
            if (found == groups.end()) {
                groups.push_back({line.tokens[1], sensitivity, rest_of(line, 4), {}});
                found = groups.end() - 1;
            } else if (found->sensitivity != sensitivity || found->devices != rest_of(line, 4)) {
                throw MeasureError(plan.where(line) + "group " + line.tokens[1]
                                   + " is given twice with different sensitivity or devices");
            }
            found->tables.push_back(load_noise_table(line.tokens[3]));
        } else if (key == "offset") {
            plan.exactly(line, 2, "offset HZ");
            offsets.push_back(plan.number(line, 1));
        } else {
            throw MeasureError(plan.where(line) + "unknown key '" + key + "'");
        }
    }
    if (!(carrier > 0.0) || !have_isf || offsets.empty())
        throw MeasureError(flags.text("plan") + ": needs carrier, isf and offset lines");

    const PhaseNoiseResult result = core_phase_noise(isf, tank, groups, carrier, offsets);
    std::ostringstream report;
    for (const PhaseNoisePoint& point : result.points) {
        const std::string tag = offset_tag(point.offset);
        figure(report, ("white_dbchz_" + tag).c_str(), 10.0 * std::log10(point.white), 2);
        figure(report, ("flicker_dbchz_" + tag).c_str(), 10.0 * std::log10(std::max(point.flicker, 1e-300)), 2);
        figure(report, ("total_dbchz_" + tag).c_str(), 10.0 * std::log10(point.white + point.flicker), 2);
    }
    figure(report, "corner_hz", result.corner, 0);
    figure(report, "isf_mean_rad_per_pc", isf.mean * 1e-12, 5);
    figure(report, "isf_first_rad_per_pc", std::hypot(isf.cosine.empty() ? 0.0 : isf.cosine[0],
                                                      isf.sine.empty() ? 0.0 : isf.sine[0]) * 1e-12, 5);
    figure(report, "isf_fit_rms_rad_per_pc", isf.rms * 1e-12, 5);

    if (flags.has("sources"))
        write_sources(flags.text("sources"), {{"white", result.white_sources},
                                              {"flicker", result.flicker_sources}});
    out << report.str();
}

void run_edgenoise(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Flags flags(arguments, {"plan", "sources"});
    const PlanReader plan(flags.text("plan"));

    double vdd = 0.0;
    std::vector<EdgeStage> stages;
    std::vector<EdgeBias> biases;
    for (const auto& line : plan.lines()) {
        const std::string& key = line.tokens[0];
        if (key == "vdd") {
            plan.exactly(line, 2, "vdd V");
            vdd = plan.number(line, 1);
        } else if (key == "stage") {
            plan.need(line, 8, "stage NAME ROLE SLEW CURRENT FREQUENCY FILE PREFIX...");
            EdgeStage stage;
            stage.name = line.tokens[1];
            const std::string& role = line.tokens[2];
            if (role == "common")
                stage.role = EdgeRole::common;
            else if (role == "rise")
                stage.role = EdgeRole::rise;
            else if (role == "fall")
                stage.role = EdgeRole::fall;
            else
                throw MeasureError(plan.where(line) + "role '" + role + "' is not common, rise or fall");
            stage.slew = std::abs(plan.number(line, 3));
            stage.current = std::abs(plan.number(line, 4));
            stage.frequency = plan.number(line, 5);
            stage.table = load_noise_table(line.tokens[6]);
            stage.devices = rest_of(line, 7);
            stages.push_back(stage);
        } else if (key == "bias") {
            plan.need(line, 7, "bias NAME SENSITIVITY LOW HIGH FILE PREFIX...");
            EdgeBias bias;
            bias.name = line.tokens[1];
            bias.sensitivity = plan.number(line, 2);
            bias.low = plan.number(line, 3);
            bias.high = plan.number(line, 4);
            bias.table = load_noise_table(line.tokens[5]);
            bias.devices = rest_of(line, 6);
            biases.push_back(bias);
        } else {
            throw MeasureError(plan.where(line) + "unknown key '" + key + "'");
        }
    }

    const EdgeNoiseResult result = edge_noise(stages, biases, vdd);
    std::ostringstream report;
    for (const auto& [name, sigma] : result.stages)
        figure(report, ("stage_" + name + "_fs").c_str(), sigma * 1e15, 2);
    figure(report, "centre_fs", result.centre * 1e15, 2);
    if (flags.has("sources"))
        write_sources(flags.text("sources"), {{"edge", result.shares}});
    out << report.str();
}

void run_density(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Flags flags(arguments, {"table", "from", "to", "devices"});
    double to = 0.0;
    const double from = window_from(flags, "from", "to", to);
    const std::vector<std::string> devices
        = flags.has("devices") ? split_list(flags.text("devices")) : std::vector<std::string>();
    const NoiseTable table = load_noise_table(flags.text("table"));

    const double all = integrated_power(table, from, to, NoiseKind::all, devices);
    const double flicker = integrated_power(table, from, to, NoiseKind::flicker, devices);
    if (!(all > 0.0))
        throw MeasureError(table.source + ": no noise from the named devices");
    figure(out, "density_rthz", std::sqrt(all / (to - from)), 12);
    figure(out, "rms", std::sqrt(all), 9);
    figure(out, "flicker_share", flicker / all, 4);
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
        else if (command == "loop" || command == "rest")
            run_loop(arguments, out);
        else if (command == "edges")
            run_edges(arguments, out);
        else if (command == "inject")
            run_inject(arguments, out);
        else if (command == "isf")
            run_isf(arguments, out);
        else if (command == "phasenoise")
            run_phasenoise(arguments, out);
        else if (command == "edgenoise")
            run_edgenoise(arguments, out);
        else if (command == "density")
            run_density(arguments, out);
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
