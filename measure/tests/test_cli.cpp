// ------------------------------------------------------------------------
// test_cli.cpp    ilcm_measure figures and exit codes
// ------------------------------------------------------------------------
#include "check.hpp"
#include "cli.hpp"
#include "signals.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

namespace {

const double fref = 250e6;
const double t0 = 1.06e-9;
const double carrier = 16.0 * fref;
const double omega = 2.0 * pi * carrier;
const double period = 1.0 / carrier;
const double phi = 0.063;
const double step = 10e-12;
const int step_cycle = 4;
const int cycles = 32;
const double tank_lead = 40e-12;
const double pulse_delay = 150e-12;

struct Run {
    int status;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
    std::vector<std::string> lines;   // the rest of out
};

Run run(const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    Run result{run_cli(arguments, out, err), out.str(), err.str(), {}, {}};

    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string name;
        std::string equals;
        double value = 0.0;
        if (line.find(" = ") != std::string::npos && words >> name >> equals >> value)
            result.figures[name] = value;
        else
            result.lines.push_back(line);
    }
    return result;
}

double reference_edge(int k)
{
    return t0 + k / fref + (k >= step_cycle ? step : 0.0);
}

// Lane phase of a core at beta = 0.15, settled at 43 ps before the step.
double lane_phase(int k)
{
    return k < step_cycle ? 43e-12 : 43e-12 - step * std::pow(0.85, k - step_cycle);
}

// Cycle k's lane runs from its first trough, a quarter period before its
// first rising crossing, so cycles join where the clock is flat.
int cycle_at(double t)
{
    int k = 0;
    while (k + 1 <= cycles && t >= reference_edge(k + 1) + lane_phase(k + 1) - period / 4.0)
        ++k;
    return k;
}

// Lane phase at t with the sawtooth of a 0.063 rad per-cycle drift.
double lane_angle(double t)
{
    const int k = std::min(cycle_at(t), cycles - 1);
    const double ramp = (t - reference_edge(k)) * fref - 0.5;
    return omega * (t - reference_edge(k) - lane_phase(k)) + phi * ramp;
}

double reference_wave(double t)
{
    double value = 0.0;
    for (int k = 0; k <= cycles + 1; ++k) {
        const double rise = std::clamp((t - reference_edge(k)) / 60e-12 + 0.5, 0.0, 1.0);
        const double fall
            = std::clamp((t - reference_edge(k) - 0.5 / fref) / 60e-12 + 0.5, 0.0, 1.0);
        value += 1.8 * (rise - fall);
    }
    return value;
}

double injection_wave_at(double t, int skipped)
{
    double value = 0.0;
    for (int k = 0; k <= cycles; ++k) {
        if (k == skipped)
            continue;
        const double x = std::abs(t - reference_edge(k) - pulse_delay);
        value = std::max(value, 1.8 * std::clamp((75e-12 - x) / 30e-12, 0.0, 1.0));
    }
    return value;
}

// Locked loop run: reference with a 10 ps step at cycle 4, lane with the
// sawtooth, tank 40 ps ahead of the lane with 5% AM at fref, code 31, a
// supply current with ripple at the carrier, and faulty copies of the lane
// (flat in cycle 10) and of INJ (no pulse in cycle 12).
const std::string& loop_file()
{
    static const std::string path = [] {
        const std::string file = scratch_dir() + "/loop_locked.txt";
        const std::vector<double> time
            = uneven_grid(0.0, reference_edge(cycles) + 0.6e-9, 1.25e-12, 51);
        std::vector<double> lane(time.size());
        std::vector<double> flawed(time.size());
        std::vector<double> tank(time.size());
        for (std::size_t i = 0; i < time.size(); ++i) {
            const double t = time[i];
            lane[i] = clock_shape(lane_angle(t));
            flawed[i] = 0.9 - 0.5 * lane[i] + (cycle_at(t) == 10 ? -0.4 : lane[i]);
            tank[i] = (1.0 + 0.05 * std::sin(2.0 * pi * fref * t))
                      * std::sin(lane_angle(t) + omega * tank_lead);
        }

        const auto half = [&](const std::vector<double>& v, double sign) {
            std::vector<double> out(v.size());
            for (std::size_t i = 0; i < v.size(); ++i)
                out[i] = 1.2 + sign * 0.5 * v[i];
            return out;
        };
        const std::vector<double> high(time.size(), 1.8);
        const std::vector<double> low(time.size(), 0.0);
        const std::vector<double> reference = sample(time, reference_wave);
        const std::vector<double> supply
            = sample(time, [](double t) { return -8e-3 + 2e-3 * std::sin(omega * t); });

        write_wrdata(file, lane_wave(time, [](double t) { return clock_shape(lane_angle(t)); },
                                     {"v(lanebad)", "v(ref)", "v(xtop.d16i)", "v(outp)",
                                      "v(outn)", "v(inj)", "v(injbad)", "v(code5)", "v(code4)",
                                      "v(code3)", "v(code2)", "v(code1)", "v(code0)", "i(vdda)"},
                                     {flawed, reference, reference, half(tank, 1.0),
                                      half(tank, -1.0),
                                      sample(time, [](double t) { return injection_wave_at(t, -1); }),
                                      sample(time, [](double t) { return injection_wave_at(t, 12); }),
                                      low, high, high, high, high, high, supply}));
        return file;
    }();
    return path;
}

// 4 GHz clock high for 45% of each period
const std::string& duty_file()
{
    static const std::string path = [] {
        const std::string file = scratch_dir() + "/duty_45.txt";
        const double offset = std::sin(pi * 0.05);
        const std::vector<double> time = uneven_grid(0.0, 5e-9, 1.25e-12, 52);
        write_wrdata(file, lane_wave(time, [=](double t) {
                         return 0.4 * (std::sin(omega * t) - offset);
                     }));
        return file;
    }();
    return path;
}

const std::string& inject_file()
{
    static const std::string path = [] {
        const std::string file = scratch_dir() + "/inject.txt";
        write_wrdata(file, injection_wave(InjectionCase(), 53));
        return file;
    }();
    return path;
}

std::vector<std::string> loop_arguments(const std::string& wave)
{
    return {"loop",         "--wave",       wave,      "--pos",  "v(lanep)",   "--neg",
            "v(lanen)",     "--ref",        "v(ref)",  "--ref-level", "0.9",   "--fref",
            "250e6",        "--cycles",     "32",      "--window",    "16",    "--step-cycle",
            "4",            "--step",       "10e-12",  "--beta", "0.15"};
}

const std::vector<std::string> tank_flags{"--tank-pos", "v(outp)", "--tank-neg", "v(outn)",
                                          "--inj",      "v(inj)",  "--inj-level", "0.9"};

const std::vector<std::string> code_flags{
    "--code", "v(code5),v(code4),v(code3),v(code2),v(code1),v(code0)", "--code-level", "0.9"};

std::vector<std::string> with(std::vector<std::string> arguments,
                              const std::vector<std::string>& extra)
{
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return arguments;
}

std::vector<std::string> replaced(std::vector<std::string> arguments, const std::string& flag,
                                  const std::string& value)
{
    for (std::size_t i = 0; i + 1 < arguments.size(); ++i)
        if (arguments[i] == flag)
            arguments[i + 1] = value;
    return arguments;
}

void check_fails(const Run& result, int status, const std::string& fragment)
{
    CHECK(result.status == status);
    CHECK(result.out.empty());
    CHECK_CONTAINS(result.err, fragment);
}

std::vector<std::string> inject_arguments(const std::string& wave)
{
    return {"inject", "--wave", wave,   "--pos",       "v(outp)", "--neg", "v(outn)",
            "--inj",  "v(inj)", "--inj-level", "0.9", "--from",  "2.5e-9"};
}

}  // namespace

// --- Loop ----------------------------------------------------------------

TEST_CASE(cli_loop_on_locked_clock)
{
    const std::string csv = scratch_dir() + "/loop_cycles.csv";
    const Run result
        = run(with(with(with(loop_arguments(loop_file()), tank_flags), code_flags),
                   {"--steepest", "-20e-12", "--supply", "i(vdda)", "--vdd", "1.8",
                    "--phase-csv", csv}));
    CHECK(result.status == 0);
    CHECK(result.err.empty());
    CHECK(result.figures.size() == 21);
    CHECK(result.lines.size() == 32);

    CHECK_NEAR(result.figures.at("locked"), 1.0, 0.0);
    CHECK_NEAR(result.figures.at("settled"), 1.0, 0.0);
    CHECK_NEAR(result.figures.at("step_applied_ps"), 10.0, 0.01);
    CHECK_NEAR(result.figures.at("step_response_ps"), -10.0, 0.05);
    CHECK(result.figures.at("last_change_ps") < 0.05);
    CHECK(result.figures.at("recovery") > 0.98);
    CHECK_NEAR(result.figures.at("decay_ratio"), 0.85, 0.01);
    CHECK_NEAR(result.figures.at("rest_before_ps"), result.figures.at("rest_phase_ps"), 0.2);
    CHECK_NEAR(result.figures.at("rest_phase_ps"), 43.0 + phi / omega / 32.0 * 1e12, 0.3);
    CHECK_NEAR(result.figures.at("tank_rest_ps"), -21.0, 1.0);
    CHECK_NEAR(result.figures.at("rest_offset_ps"), -1.0, 1.0);
    CHECK_NEAR(result.figures.at("spur_dbc"), -40.0, 0.5);
    CHECK_NEAR(result.figures.at("spur_low_dbc"), -40.0, 0.5);
    CHECK_NEAR(result.figures.at("spur_high_dbc"), -40.0, 0.5);
    CHECK_NEAR(result.figures.at("dj_ps"), phi / omega * 15.0 / 16.0 * 1e12, 0.05);
    CHECK(result.figures.at("dj_period") >= 16.0);
    CHECK_NEAR(result.figures.at("am_tank_dbc"), -32.04, 0.2);
    CHECK(result.figures.at("am_lane_dbc") < -60.0);
    CHECK_NEAR(result.figures.at("power_mw"), 14.4, 0.01);
    const double drift = (lane_phase(31) - lane_phase(16)) * fref / 15.0;
    CHECK_NEAR(result.figures.at("freq_error_ppm"), -drift * 1e6, 0.5);

    CHECK_CONTAINS(result.lines.front(), "cycle   0  ref_ns    1.0600  phase_ps   43.");
    CHECK_CONTAINS(result.lines[4], "cycle   4  ref_ns   17.0700  phase_ps   33.");
    CHECK_CONTAINS(result.lines[4], "code 31");
    CHECK_CONTAINS(result.lines[4], "tank_ps");

    std::ifstream file(csv);
    std::string line;
    std::vector<std::string> lines;
    while (std::getline(file, line))
        lines.push_back(line);
    CHECK(lines.size() == 33);
    CHECK(!lines.empty() && lines.front() == "cycle,ref_ns,phase_ps,tank_ps,code,dj_ps");
    CHECK(lines.size() == 33 && lines[5].rfind("4,17.0700,33.", 0) == 0);
}

TEST_CASE(cli_loop_without_tank_or_code)
{
    const Run result = run(loop_arguments(loop_file()));
    CHECK(result.status == 0);
    CHECK(result.figures.size() == 17);
    CHECK(result.figures.count("tank_rest_ps") == 0);
    CHECK(result.figures.count("am_tank_dbc") == 0);
    CHECK_NEAR(result.figures.at("locked"), 1.0, 0.0);
    CHECK(result.lines.size() == 32 && result.lines[0].find("code") == std::string::npos);
}

// The rest lies 35 ps from a steepest point at +14 ps, which is printed
// and does not enter the decision.
TEST_CASE(cli_loop_rest_far_from_steepest)
{
    const Run result = run(with(with(loop_arguments(loop_file()), tank_flags),
                                {"--steepest", "14e-12"}));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("locked"), 1.0, 0.0);
    CHECK_NEAR(result.figures.at("rest_offset_ps"), -35.0, 1.0);
}

// The record decays as 0.85 a cycle, so twice its beta misjudges it.
TEST_CASE(cli_loop_judged_at_the_wrong_beta)
{
    const Run result = run(replaced(loop_arguments(loop_file()), "--beta", "0.3"));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("locked"), 0.0, 0.0);
    CHECK_NEAR(result.figures.at("decay_ratio"), 0.85, 0.01);
}

TEST_CASE(cli_loop_fails_on_missing_events)
{
    check_fails(run(replaced(loop_arguments(loop_file()), "--cycles", "40")), 1,
                "reference edges in v(ref), expected 41");
    check_fails(run(replaced(loop_arguments(loop_file()), "--pos", "v(lanebad)")), 1,
                "no lane crossing in reference cycle 10");
    check_fails(run(replaced(with(loop_arguments(loop_file()), tank_flags), "--inj", "v(injbad)")),
                1, "no INJ pulse in reference cycle 12");
    check_fails(run(replaced(loop_arguments(loop_file()), "--step", "20e-12")), 1,
                "reference step at cycle 4 is 10.000 ps, expected 20.000 ps");
    check_fails(run(replaced(loop_arguments(loop_file()), "--step-cycle", "5")), 1,
                "reference step at cycle 5");
}

// --- Rest ----------------------------------------------------------------

std::vector<std::string> rest_arguments(const std::string& wave)
{
    return {"rest",     "--wave",   wave,     "--pos",       "v(lanep)", "--neg",
            "v(lanen)", "--ref",    "v(ref)", "--ref-level", "0.9",      "--fref",
            "250e6",    "--cycles", "32",     "--window",    "16"};
}

// The locked record still closes 0.85^11 of its 10 ps step over its last
// 16 cycles, 0.251 ps in the first change, REF averages half of 1.8 V over
// a cycle, and the supply -8 mA.
TEST_CASE(cli_rest_on_locked_clock)
{
    const Run result
        = run(with(rest_arguments(loop_file()), {"--nodes", "v(ref),i(vdda)"}));
    CHECK(result.status == 0);
    CHECK(result.err.empty());
    CHECK(result.figures.count("locked") == 0);
    CHECK_NEAR(result.figures.at("rest_max_change_ps"), 1.5 * std::pow(0.85, 11), 0.01);
    CHECK_NEAR(result.figures.at("rest_mean_change_ps"),
               10.0 * (std::pow(0.85, 11) - std::pow(0.85, 27)) / 16.0, 0.01);
    CHECK_NEAR(result.figures.at("ref_v"), 0.9, 0.01);
    CHECK_NEAR(result.figures.at("ref_change_mv"), 0.0, 0.5);
    CHECK_NEAR(result.figures.at("i_vdda_v"), -8e-3, 1e-5);
    CHECK(result.lines.size() == 32);
}

TEST_CASE(cli_rest_fails_on_bad_input)
{
    check_fails(run(with(rest_arguments(loop_file()), {"--step", "10e-12"})), 2,
                "unknown argument '--step' for rest");
    check_fails(run(with(rest_arguments(loop_file()), {"--nodes", "v(nope)"})), 1,
                "no column 'v(nope)'");
    check_fails(run(replaced(rest_arguments(loop_file()), "--window", "32")), 2,
                "shorter than --cycles");
}

// --- Edges ---------------------------------------------------------------

TEST_CASE(cli_edges_counts_rising_crossings)
{
    const std::vector<std::string> arguments{"edges", "--wave", loop_file(), "--col", "v(ref)",
                                             "--level", "0.9", "--from", "0", "--to", "40e-9",
                                             "--min", "10"};
    const Run result = run(arguments);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("edges_ref"), 10.0, 0.0);

    const Run dotted = run(replaced(arguments, "--col", "v(xtop.d16i)"));
    CHECK_NEAR(dotted.figures.at("edges_xtop_d16i"), 10.0, 0.0);

    check_fails(run(replaced(arguments, "--min", "11")), 1,
                "v(ref) has 10 rising crossings of 0.9 V in the window, expected at least 11");
    check_fails(run(replaced(arguments, "--to", "1e-6")), 1, "does not cover the window");
    check_fails(run(replaced(arguments, "--col", "v(nope)")), 1, "no column 'v(nope)'");
}

// --- Injection transfer --------------------------------------------------

TEST_CASE(cli_inject_prints_transfer)
{
    const InjectionCase injection;
    const Run result = run(with(inject_arguments(inject_file()), {"--fout-nominal", "4e9"}));
    CHECK(result.status == 0);
    CHECK(result.figures.size() == 13);
    CHECK(result.lines.size() == 24);
    CHECK_CONTAINS(result.lines.front(), "pulse  centre_ns    3.0000  theta_rad");

    const double c = injection.c;
    const double a = injection.amplitude;
    const double lock = injection.theta0 - 0.5 * std::asin(c / a);
    const double radian = 1.0 / (2.0 * pi * 4e9);
    CHECK_NEAR(result.figures.at("pulses"), 24.0, 0.0);
    CHECK_NEAR(result.figures.at("c_rad"), c, 1e-3);
    CHECK_NEAR(result.figures.at("a_rad"), a, 1e-3);
    CHECK_NEAR(result.figures.at("theta0_rad"), injection.theta0, 5e-3);
    CHECK_NEAR(result.figures.at("beta"), 2.0 * a * std::cos(std::asin(c / a)), 2e-3);
    CHECK_NEAR(result.figures.at("c_over_a"), 0.25, 0.01);
    CHECK_NEAR(result.figures.at("theta_lock_ps"), lock * radian * 1e12, 0.2);
    CHECK_NEAR(result.figures.at("steepest_ps"), injection.theta0 * radian * 1e12, 0.2);
    CHECK_NEAR(result.figures.at("lock_range_low_pct"), (a + c) / (2.0 * pi * 16.0) * 100.0, 2e-3);
    CHECK_NEAR(result.figures.at("lock_range_high_pct"), (a - c) / (2.0 * pi * 16.0) * 100.0, 2e-3);
    CHECK(result.figures.at("fit_rms_rad") < 1e-3);

    const Run measured = run(inject_arguments(inject_file()));
    const double free_radian = 1.0 / (2.0 * pi * injection.frequency);
    CHECK_NEAR(measured.figures.at("theta_lock_ps"), lock * free_radian * 1e12, 0.2);
    CHECK_NEAR(measured.figures.at("free_freq_hz") / injection.frequency - 1.0, 0.0, 1e-5);
}

TEST_CASE(cli_inject_fails)
{
    check_fails(run(replaced(inject_arguments(inject_file()), "--from", "70e-9")), 1,
                "7 pulses, expected at least 16");
    check_fails(run(inject_arguments(cases_dir() + "/garbled.txt")), 1, "garbled.txt:3:");
    check_fails(run(with(inject_arguments(inject_file()), {"--skip", "3.9e-9"})), 1,
                "fit window after it");
}

// --- Frequency and duty --------------------------------------------------

TEST_CASE(cli_freq_and_duty)
{
    const Run single = run({"freq", "--wave", duty_file(), "--pos", "v(lanep)", "--from",
                            "0.1e-9", "--to", "4.9e-9"});
    CHECK(single.status == 0);
    CHECK_NEAR(single.figures.at("freq_hz") / 4e9 - 1.0, 0.0, 1e-6);

    const Run pair = run({"freq", "--wave", duty_file(), "--pos", "v(lanep)", "--neg",
                          "v(lanen)", "--from", "0.1e-9", "--to", "4.9e-9"});
    CHECK(pair.status == 0);
    CHECK_NEAR(pair.figures.at("freq_hz") / 4e9 - 1.0, 0.0, 1e-6);

    const Run duty = run({"duty", "--wave", duty_file(), "--pos", "v(lanep)", "--neg",
                          "v(lanen)", "--from", "0.1e-9", "--to", "4.9e-9"});
    CHECK(duty.status == 0);
    CHECK_NEAR(duty.figures.at("duty_pct"), 45.0, 0.01);

    const Run swapped = run({"duty", "--wave", duty_file(), "--pos", "v(lanen)", "--neg",
                             "v(lanep)", "--from", "0.1e-9", "--to", "4.9e-9"});
    CHECK_NEAR(swapped.figures.at("duty_pct"), 55.0, 0.01);
}

// The duty file ends at 5 ns.
TEST_CASE(cli_freq_fails_on_short_waveform)
{
    check_fails(run({"freq", "--wave", duty_file(), "--pos", "v(lanep)", "--from", "0.1e-9",
                     "--to", "6e-9"}),
                1, "does not cover the window 1e-10 s to 6e-09 s");
    check_fails(run({"freq", "--wave", duty_file(), "--pos", "v(lanep)", "--from", "-1e-9",
                     "--to", "4e-9"}),
                1, "does not cover the window");
}

// --- Bad input -----------------------------------------------------------

TEST_CASE(cli_fails_on_bad_files)
{
    const std::string missing = scratch_dir() + "/absent.txt";
    check_fails(run(loop_arguments(missing)), 1, missing);
    check_fails(run(loop_arguments(cases_dir() + "/empty.txt")), 1, "empty.txt: file is empty");
    check_fails(run(loop_arguments(cases_dir() + "/header_only.txt")), 1, "header only");
    check_fails(run(loop_arguments(cases_dir() + "/garbled.txt")), 1, "garbled.txt:3:");
    check_fails(run({"duty", "--wave", cases_dir() + "/garbled.txt", "--pos", "v(lanep)",
                     "--neg", "v(lanen)", "--from", "0", "--to", "1e-9"}),
                1, "garbled.txt:3:");
}

TEST_CASE(cli_fails_on_unknown_column)
{
    check_fails(run(replaced(loop_arguments(loop_file()), "--pos", "v(nope)")), 1,
                "no column 'v(nope)'");
    check_fails(run(with(loop_arguments(loop_file()), {"--supply", "i(vnope)", "--vdd", "1.8"})),
                1, "i(vnope)");
    check_fails(run(replaced(with(loop_arguments(loop_file()), code_flags), "--code",
                             "v(code5),v(code4),v(code3),v(code2),v(code1),v(nope)")),
                1, "no column 'v(nope)'");
}

TEST_CASE(cli_fails_on_bad_flags)
{
    std::vector<std::string> no_ref = loop_arguments(loop_file());
    no_ref.erase(no_ref.begin() + 7, no_ref.begin() + 9);
    check_fails(run(no_ref), 2, "missing --ref");

    check_fails(run(replaced(loop_arguments(loop_file()), "--fref", "250M")), 2,
                "'250M' is not a number");
    check_fails(run(replaced(loop_arguments(loop_file()), "--window", "28")), 2, "--step-cycle");
    check_fails(run(replaced(loop_arguments(loop_file()), "--step-cycle", "3")), 2,
                "four settle cycles");
    check_fails(run(replaced(loop_arguments(loop_file()), "--step", "0")), 2, "--step");
    check_fails(run(replaced(loop_arguments(loop_file()), "--beta", "1.2")), 2, "--beta");
    check_fails(run(replaced(loop_arguments(loop_file()), "--beta", "0")), 2, "--beta");
    std::vector<std::string> no_beta = loop_arguments(loop_file());
    no_beta.erase(no_beta.end() - 2, no_beta.end());
    check_fails(run(no_beta), 2, "missing --beta");
    check_fails(run(with(loop_arguments(loop_file()), {"--steepest", "0"})), 2,
                "--steepest needs");
    check_fails(run(with(loop_arguments(loop_file()), {"--tank-pos", "v(outp)"})), 2,
                "missing --tank-neg");
    check_fails(run(with(loop_arguments(loop_file()), {"--code", "v(code5)", "--code-level", "0.9"})),
                2, "six columns");
    check_fails(run(with(loop_arguments(loop_file()), {"--code", "v(code5)"})), 2, "--code-level");
    check_fails(run(with(loop_arguments(loop_file()), {"--supply", "i(vdda)"})), 2, "--vdd");
    check_fails(run(with(loop_arguments(loop_file()), {"--fast"})), 2, "'--fast'");
    check_fails(run({"edges", "--wave", loop_file(), "--col", "v(ref)"}), 2, "missing --");
    check_fails(run({"inject", "--wave", inject_file()}), 2, "missing --");
    check_fails(run({"jitter"}), 2, "unknown subcommand");
    check_fails(run({}), 2, "no subcommand");
}
