// ------------------------------------------------------------------------
// test_cli.cpp    ilcm_measure figures and exit codes
// ------------------------------------------------------------------------
#include "check.hpp"
#include "cli.hpp"
#include "signals.hpp"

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
const double phi = 0.063;
const double delay = 10e-12;

struct Run {
    int status;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
};

Run run(const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    Run result{run_cli(arguments, out, err), out.str(), err.str(), {}};

    std::istringstream lines(result.out);
    std::string name;
    std::string equals;
    double value = 0.0;
    while (lines >> name >> equals >> value)
        result.figures[name] = value;
    return result;
}

// Locked lane clock, 10 ps late, with the sawtooth of a 0.063 rad
// per-cycle drift and a supply current with ripple at the carrier.
const std::string& loop_file()
{
    static const std::string path = [] {
        const std::string file = scratch_dir() + "/loop_locked.txt";
        const std::vector<double> time = uneven_grid(0.0, t0 + 32.0 / fref, 1.25e-12, 51);
        const std::vector<double> supply = sample(
            time, [](double t) { return -8e-3 + 2e-3 * std::sin(omega * t); });
        write_wrdata(file, lane_wave(
                               time,
                               [](double t) {
                                   const double u = (t - t0) * fref;
                                   const double ramp = u - std::floor(u) - 0.5;
                                   return clock_shape(omega * (t - t0 - delay) + phi * ramp);
                               },
                               {"i(vdda)"}, {supply}));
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

std::vector<std::string> loop_arguments(const std::string& wave)
{
    return {"loop",   "--wave",   wave,     "--pos",    "v(lanep)", "--neg",
            "v(lanen)", "--fref", "250e6",  "--t0",     "1.06e-9",  "--cycles",
            "32",     "--window", "16",     "--initial-error",      "30e-12"};
}

std::vector<std::string> with(std::vector<std::string> arguments,
                              const std::vector<std::string>& extra)
{
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return arguments;
}

void check_fails(const Run& result, int status, const std::string& fragment)
{
    CHECK(result.status == status);
    CHECK(result.out.empty());
    CHECK_CONTAINS(result.err, fragment);
}

}  // namespace

// --- Figures -------------------------------------------------------------

TEST_CASE(cli_loop_on_locked_clock)
{
    const std::string csv = scratch_dir() + "/loop_phase.csv";
    const Run result = run(with(loop_arguments(loop_file()),
                                {"--supply", "i(vdda)", "--vdd", "1.8", "--phase-csv", csv}));
    CHECK(result.status == 0);
    CHECK(result.err.empty());
    CHECK(result.figures.size() == 9);

    const double rest = delay + phi / omega * (1.0 / 32.0 - delay * fref);
    CHECK_NEAR(result.figures.at("locked"), 1.0, 0.0);
    CHECK_NEAR(result.figures.at("freq_error_ppm"), 0.0, 1.0);
    CHECK_NEAR(result.figures.at("rest_phase_ps"), rest * 1e12, 0.01);
    CHECK(result.figures.at("phase_spread_ps") < 0.01);
    CHECK_NEAR(result.figures.at("spur_dbc"), -40.0, 0.3);
    CHECK_NEAR(result.figures.at("spur_low_dbc"), -40.0, 0.3);
    CHECK_NEAR(result.figures.at("spur_high_dbc"), -40.0, 0.3);
    CHECK_NEAR(result.figures.at("dj_ps"), phi / omega * 15.0 / 16.0 * 1e12, 0.02);
    CHECK_NEAR(result.figures.at("power_mw"), 14.4, 0.01);

    std::ifstream file(csv);
    std::string line;
    std::vector<std::string> lines;
    while (std::getline(file, line))
        lines.push_back(line);
    CHECK(lines.size() == 33);
    CHECK(!lines.empty() && lines.front() == "cycle,phase_error_ps");
    CHECK(lines.size() == 33 && lines[21].rfind("20,10.07", 0) == 0);
}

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
    std::vector<std::string> arguments = loop_arguments(loop_file());
    arguments[4] = "v(nope)";
    check_fails(run(arguments), 1, "no column 'v(nope)'");
    check_fails(run(with(loop_arguments(loop_file()), {"--supply", "i(vnope)", "--vdd", "1.8"})),
                1, "i(vnope)");
}

TEST_CASE(cli_fails_on_too_few_crossings)
{
    std::vector<std::string> arguments = loop_arguments(loop_file());
    arguments[12] = "40";
    check_fails(run(arguments), 1, "loop_locked.txt: lock:");
    check_fails(run({"freq", "--wave", duty_file(), "--pos", "v(lanep)", "--from", "1e-9",
                     "--to", "1.1e-9"}),
                1, "needs two crossings");
}

TEST_CASE(cli_fails_on_bad_flags)
{
    std::vector<std::string> no_t0 = loop_arguments(loop_file());
    no_t0.erase(no_t0.begin() + 9, no_t0.begin() + 11);
    check_fails(run(no_t0), 2, "missing --t0");

    std::vector<std::string> suffix = loop_arguments(loop_file());
    suffix[8] = "250M";
    check_fails(run(suffix), 2, "'250M' is not a number");

    std::vector<std::string> wide = loop_arguments(loop_file());
    wide[14] = "40";
    check_fails(run(wide), 2, "--window");

    check_fails(run(with(loop_arguments(loop_file()), {"--supply", "i(vdda)"})), 2, "--vdd");
    check_fails(run(with(loop_arguments(loop_file()), {"--fast"})), 2, "'--fast'");
    check_fails(run({"jitter"}), 2, "unknown subcommand");
    check_fails(run({}), 2, "no subcommand");
}
