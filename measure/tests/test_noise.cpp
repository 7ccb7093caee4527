// ------------------------------------------------------------------------
// test_noise.cpp    noise tables, kicks and their combination
// ------------------------------------------------------------------------
#include "check.hpp"
#include "cli.hpp"
#include "crossings.hpp"
#include "noise.hpp"
#include "signals.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

namespace {

// ------------------------------------------------------------------------
// Made-up tables
// ------------------------------------------------------------------------

struct Column {
    std::string name;
    std::vector<double> density;
};

std::string write_table(const std::string& file, const std::vector<double>& frequency,
                        const std::vector<Column>& columns)
{
    const std::string path = scratch_dir() + "/" + file;
    std::ofstream out(path);
    out.precision(12);
    out << " frequency frequency";
    for (const Column& column : columns)
        out << " " << column.name;
    out << "\n";
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        out << " " << frequency[i] << " " << frequency[i];
        for (const Column& column : columns)
            out << " " << column.density[i];
        out << "\n";
    }
    return path;
}

std::string write_text(const std::string& file, const std::string& text)
{
    const std::string path = scratch_dir() + "/" + file;
    std::ofstream(path) << text;
    return path;
}

const std::vector<double> decades{1e4, 1e5, 1e6, 1e7, 1e8};

// flicker falls as 1/f in power, so its density goes as 1/sqrt(f)
std::vector<double> flicker_density(double power_at_1mhz)
{
    std::vector<double> density;
    for (double f : decades)
        density.push_back(std::sqrt(power_at_1mhz * 1e6 / f));
    return density;
}

std::vector<double> flat(double density, std::size_t count = 5)
{
    return std::vector<double>(count, density);
}

// one MOS with thermal and flicker generators and its total, one resistor
std::string mos_table(const std::string& file, const std::string& device, double thermal,
                      double flicker_at_1mhz)
{
    const std::string base = "onoise.m." + device + ".msky130_fd_pr__nfet_01v8";
    const std::vector<double> flicker = flicker_density(flicker_at_1mhz);
    std::vector<double> total;
    for (std::size_t i = 0; i < decades.size(); ++i)
        total.push_back(std::sqrt(thermal * thermal + flicker[i] * flicker[i]));
    return write_table(file, decades,
                       {{"inoise_spectrum", flat(1.0)},
                        {base, total},
                        {base + ".1overf", flicker},
                        {base + ".id", flat(thermal)},
                        {"onoise_r.xcoil.rp", flat(0.0)},
                        {"onoise_r.xcoil.rp_thermal", flat(0.0)},
                        {"onoise_spectrum", total}});
}

}  // namespace

// ------------------------------------------------------------------------
// Tables
// ------------------------------------------------------------------------

TEST_CASE(noise_table_drops_totals)
{
    const NoiseTable table = load_noise_table(mos_table("mos.txt", "xosc.xmt", 2e-12, 1e-24));
    CHECK(table.generators.size() == 3);
    CHECK(table.generators[0].device == "xosc.xmt.msky130_fd_pr__nfet_01v8");
    CHECK(table.generators[0].flicker);
    CHECK(!table.generators[1].flicker);
    CHECK(table.generators[2].device == "xcoil.rp");

    // 4e-24 thermal and 1e-24 flicker at 1 MHz, 1e-25 at 10 MHz
    CHECK_NEAR(power_density(table, 1e6, NoiseKind::all) / 5e-24, 1.0, 1e-9);
    CHECK_NEAR(power_density(table, 1e7, NoiseKind::flicker) / 1e-25, 1.0, 1e-9);
    CHECK_NEAR(power_density(table, 3.16227766e6, NoiseKind::flicker) / 3.16227766e-25, 1.0, 1e-6);
    CHECK_NEAR(power_density(table, 1e6, NoiseKind::white, {"xosc.xmt"}) / 4e-24, 1.0, 1e-9);
    CHECK(power_density(table, 1e6, NoiseKind::all, {"xosc.xmt0"}) == 0.0);
    CHECK(power_density(table, 1e6, NoiseKind::all, {"xosc"}) > 0.0);

    // 1/f from 1e5 to 1e7 holds ln(100) times f P(f)
    CHECK_NEAR(integrated_power(table, 1e5, 1e7, NoiseKind::flicker) / (1e-18 * std::log(100.0)),
               1.0, 1e-9);
    CHECK_NEAR(integrated_power(table, 2e5, 3e7, NoiseKind::white) / (4e-24 * 2.98e7), 1.0, 1e-9);
}

TEST_CASE(noise_table_rejects_bad_input)
{
    CHECK_THROWS(load_noise_table(scratch_dir() + "/no_such_table.txt"), "cannot open");
    CHECK_THROWS(load_noise_table(write_text("empty_noise.txt", "")), "empty");
    CHECK_THROWS(load_noise_table(write_text("time_noise.txt", "time onoise.m.x1.id\n0 1\n")),
                 "expected 'frequency'");
    CHECK_THROWS(load_noise_table(write_text("garbled_noise.txt",
                                             "frequency onoise.m.x1.id\n1e6 1e-9\n1e7 abc\n")),
                 "is not a density");
    CHECK_THROWS(load_noise_table(write_text("short_noise.txt",
                                             "frequency onoise.m.x1.id\n1e6 1e-9\n1e7\n")),
                 "1 values");
    CHECK_THROWS(load_noise_table(write_text("header_noise.txt", "frequency onoise.m.x1.id\n")),
                 "header only");
    CHECK_THROWS(load_noise_table(write_text("totals_noise.txt",
                                             "frequency onoise_spectrum\n1e6 1e-9\n")),
                 "no noise generator");

    const NoiseTable table = load_noise_table(mos_table("range.txt", "x1", 1e-12, 1e-24));
    CHECK_THROWS(power_density(table, 1e9, NoiseKind::all), "outside the table");
}

// ------------------------------------------------------------------------
// Kicks
// ------------------------------------------------------------------------

// A tank at 4 GHz with a slow drift. Kick k at phase theta advances it by
// 2 mrad cos(theta) + 0.3 mrad after 0.6 ns.
TEST_CASE(noise_kick_phases_known)
{
    const double frequency = 4.0e9;
    const double first = 5.03e-9;
    const double spacing = 3.5e-9 + 0.25 / frequency / 8.0;
    const int count = 24;
    const std::vector<double> time = uneven_grid(0.0, first + count * spacing + 4e-9, 2.5e-12, 71);

    auto kick_step = [&](int k) {
        const double at = first + k * spacing;
        const double theta = std::fmod(2.0 * pi * frequency * at + 0.7, 2.0 * pi);
        return 2e-3 * std::cos(theta) + 3e-4;
    };
    auto phase = [&](double t) {
        double value = 2.0 * pi * frequency * t + 0.7 + 2e3 * std::pow(t - 40e-9, 2) * 1e9;
        for (int k = 0; k < count; ++k) {
            const double at = first + k * spacing;
            if (t > at)
                value += kick_step(k) * std::min(1.0, (t - at) / 0.6e-9);
        }
        return value;
    };
    const std::vector<double> tank = sample(time, [&](double t) { return std::sin(phase(t)); });

    std::vector<double> kicks;
    for (int k = 0; k < count; ++k)
        kicks.push_back(first + k * spacing);
    double period = 0.0;
    double residual = 0.0;
    const std::vector<KickPhase> found = kick_phases(
        crossings(time, tank, 0.0, Edge::rising, time.front(), time.back()),
        crossings(time, tank, 0.0, Edge::falling, time.front(), time.back()), kicks, KickSettings(),
        period, residual);

    CHECK(found.size() == static_cast<std::size_t>(count));
    CHECK_NEAR(period * frequency, 1.0, 1e-4);
    for (int k = 0; k < count; ++k) {
        const double theta = std::fmod(2.0 * pi * frequency * kicks[k] + 0.7, 2.0 * pi);
        const double wrapped = std::remainder(found[k].theta - theta, 2.0 * pi);
        CHECK_NEAR(wrapped, 0.0, 0.02);
        CHECK_NEAR(found[k].dphi, kick_step(k), 2e-5);
    }
}

TEST_CASE(noise_kicks_need_settled_crossings)
{
    std::vector<double> rising;
    std::vector<double> falling;
    for (int n = 0; n < 40; ++n) {
        rising.push_back(n * 0.25e-9);
        falling.push_back(n * 0.25e-9 + 0.125e-9);
    }
    double period = 0.0;
    double residual = 0.0;
    CHECK_THROWS(kick_phases(rising, falling, {3e-9, 4e-9}, KickSettings(), period, residual),
                 "has settled");
    CHECK_THROWS(kick_phases(rising, falling, {9.5e-9}, KickSettings(), period, residual),
                 "do not cover");
    std::vector<double> doubled = rising;
    doubled.push_back(5.01e-9);
    CHECK_THROWS(kick_phases(doubled, falling, {4e-9}, KickSettings(), period, residual),
                 "in a row");
}

TEST_CASE(noise_fourier_known)
{
    std::vector<double> theta;
    std::vector<double> value;
    for (int k = 0; k < 32; ++k) {
        theta.push_back(0.37 + 2.0 * pi * k / 32.0);
        value.push_back(0.1 + 2.0 * std::cos(theta.back()) - 0.5 * std::sin(2.0 * theta.back()));
    }
    const Fourier fit = fit_fourier(theta, value, 3);
    CHECK_NEAR(fit.mean, 0.1, 1e-9);
    CHECK_NEAR(fit.cosine[0], 2.0, 1e-9);
    CHECK_NEAR(fit.sine[1], -0.5, 1e-9);
    CHECK_NEAR(fit.rms, 0.0, 1e-9);
    CHECK_THROWS(fit_fourier({0.0, 1.0}, {1.0, 2.0}, 3), "points for");
}

// ------------------------------------------------------------------------
// Core phase noise
// ------------------------------------------------------------------------

// A tank source of white density S with h = H cos(theta) gives
// L = (H^2 / 2) (S / 4) / (2 (2 pi f)^2). A group of sensitivity K and
// density P gives K^2 P / (2 f^2).
TEST_CASE(noise_core_known)
{
    const double h = 3e12;
    const double tank_density = 4e-11;
    Fourier isf;
    isf.cosine = {h};
    isf.sine = {0.0};

    const std::vector<double> grid{1e4, 1e5, 1e6, 1e7, 1e8, 4e9};
    const std::string tank_path
        = write_table("tank.txt", grid, {{"onoise.m.xosc.xmp.msky130_fd_pr__nfet_01v8.id", flat(tank_density, 6)}});
    std::vector<TankPoint> tank;
    for (int m = 0; m < 8; ++m)
        tank.push_back({2.0 * pi * m / 8.0, load_noise_table(tank_path)});

    // group white 1e-18 V^2/Hz, flicker 1e-16 at 1 MHz, at 20 MHz/V
    const std::vector<double> flicker = flicker_density(1e-16);
    std::vector<double> flicker_grid = flicker;
    flicker_grid.push_back(flicker.back() * std::sqrt(1e8 / 4e9));
    const std::string group_path = write_table(
        "group.txt", grid,
        {{"onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.id", flat(1e-9, 6)},
         {"onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.1overf", flicker_grid}});
    const double k = 2e7;
    const std::vector<SlowGroup> groups{{"vbn", k, {"xbias"}, {load_noise_table(group_path)}}};

    const PhaseNoiseResult result = core_phase_noise(isf, tank, groups, 4e9, {1e6, 1e7});
    const double tank_part = (h * h / 2.0) * (tank_density * tank_density / 4.0)
                             / (2.0 * std::pow(2.0 * pi * 1e6, 2));
    const double group_white = k * k * 1e-18 / (2.0 * 1e12);
    const double group_flicker = k * k * 1e-16 / (2.0 * 1e12);
    CHECK_NEAR(result.points[0].white / (tank_part + group_white), 1.0, 1e-6);
    CHECK_NEAR(result.points[0].flicker / group_flicker, 1.0, 1e-6);
    CHECK_NEAR(result.points[1].white / ((tank_part + group_white) / 100.0), 1.0, 1e-6);

    // flicker equals white where 1e-16 (1 MHz / f) K^2 meets the white rate
    const double corner = 1e6 * group_flicker / (tank_part + group_white);
    CHECK_NEAR(result.corner / corner, 1.0, 1e-3);
    CHECK(result.white_sources.count("vbn xbias.xmn1") == 1);
}

// The pair's flicker counts through the mean of h sqrt(S): a source that
// is on only where h is positive counts, one spread evenly does not.
TEST_CASE(noise_core_flicker_follows_isf_mean)
{
    Fourier isf;
    isf.cosine = {1e12};
    isf.sine = {0.0};
    const std::vector<double> grid{1e4, 1e5, 1e6, 1e7, 1e8, 4e9};
    const std::vector<double> on = [] {
        std::vector<double> density = flicker_density(4e-22);
        density.push_back(1e-13);
        return density;
    }();
    const std::string on_path = write_table("pair_on.txt", grid,
        {{"onoise.m.xosc.xmp.msky130_fd_pr__nfet_01v8.1overf", on},
         {"onoise.m.xosc.xmp.msky130_fd_pr__nfet_01v8.id", flat(1e-12, 6)}});
    const std::string off_path = write_table("pair_off.txt", grid,
        {{"onoise.m.xosc.xmp.msky130_fd_pr__nfet_01v8.1overf", flat(0.0, 6)},
         {"onoise.m.xosc.xmp.msky130_fd_pr__nfet_01v8.id", flat(1e-12, 6)}});

    std::vector<TankPoint> one_sided;
    std::vector<TankPoint> even;
    for (int m = 0; m < 4; ++m) {
        const double theta = 2.0 * pi * m / 4.0;
        one_sided.push_back({theta, load_noise_table(m == 0 ? on_path : off_path)});
        even.push_back({theta, load_noise_table(on_path)});
    }
    // at theta = 0 only: c0 = h(0) sqrt(S/4) / 4
    const double c0 = 1e12 * std::sqrt(4e-22 / 4.0) / 4.0;
    const PhaseNoiseResult result = core_phase_noise(isf, one_sided, {}, 4e9, {1e6});
    CHECK_NEAR(result.points[0].flicker / (c0 * c0 / (2.0 * std::pow(2.0 * pi * 1e6, 2))), 1.0, 1e-6);
    CHECK(core_phase_noise(isf, even, {}, 4e9, {1e6}).points[0].flicker
          < 1e-12 * result.points[0].flicker);
}

// ------------------------------------------------------------------------
// Edge timing
// ------------------------------------------------------------------------

TEST_CASE(noise_edge_known)
{
    // S = 1.6e-23 A^2/Hz, 1.8 V, 1e10 V/s, 100 uA: sigma^2 = 7.2e-28 s^2
    const std::vector<double> grid{1e8, 1e9};
    const NoiseTable table = load_noise_table(write_table("stage.txt", grid,
        {{"onoise.m.xinj.xem.msky130_fd_pr__nfet_01v8.id", flat(4e-12, 2)},
         {"onoise.m.xinj.xrx1n.msky130_fd_pr__nfet_01v8.id", flat(8e-12, 2)}}));
    const double sigma = std::sqrt(1.6e-23 * 1.8 / (4.0 * 1e10 * 1e-8));

    EdgeStage common{"receiver", EdgeRole::common, 1e10, 1e-4, 1e9, {"xinj.xrx1n"}, table};
    EdgeStage rise{"early", EdgeRole::rise, 1e10, 1e-4, 1e9, {"xinj.xem"}, table};
    EdgeStage fall{"late", EdgeRole::fall, 2e10, 1e-4, 1e9, {"xinj.xem"}, table};
    const EdgeNoiseResult result = edge_noise({common, rise, fall}, {}, 1.8);
    CHECK_NEAR(result.stages.at("early") / sigma, 1.0, 1e-9);
    CHECK_NEAR(result.stages.at("receiver") / (2.0 * sigma), 1.0, 1e-9);
    CHECK_NEAR(result.stages.at("late") / (sigma / std::sqrt(2.0)), 1.0, 1e-9);
    const double centre = std::sqrt(4.0 * sigma * sigma + (sigma * sigma + sigma * sigma / 2.0) / 4.0);
    CHECK_NEAR(result.centre / centre, 1.0, 1e-9);

    // the two edges' own stages weigh alike, in either order
    const EdgeNoiseResult swapped = edge_noise({fall, common, rise}, {}, 1.8);
    CHECK_NEAR(swapped.centre / result.centre, 1.0, 1e-12);

    CHECK_THROWS(edge_noise({common, rise}, {}, 1.8), "both the rising and the falling");
    EdgeStage silent = rise;
    silent.devices = {"xinj.xnone"};
    CHECK_THROWS(edge_noise({common, silent, fall}, {}, 1.8), "no white noise");
}

// The source list puts the largest share first whatever the plan's order.
TEST_CASE(noise_edge_sources_ordered)
{
    const std::vector<double> grid{1e8, 1e9};
    const std::string table = write_table("order.txt", grid,
        {{"onoise.m.xinj.xa.msky130_fd_pr__nfet_01v8.id", flat(1e-12, 2)},
         {"onoise.m.xinj.xb.msky130_fd_pr__nfet_01v8.id", flat(3e-12, 2)}});
    const std::string small = "stage small rise 1e10 1e-4 1e9 " + table + " xinj.xa\n";
    const std::string large = "stage large fall 1e10 1e-4 1e9 " + table + " xinj.xb\n";

    for (const std::string& body : {small + large, large + small}) {
        const std::string plan = write_text("edge_plan.txt", "vdd 1.8\n" + body);
        const std::string sources = scratch_dir() + "/edge_sources.txt";
        std::ostringstream out;
        std::ostringstream err;
        CHECK(run_cli({"edgenoise", "--plan", plan, "--sources", sources}, out, err) == 0);
        CHECK_CONTAINS(out.str(), "centre_fs = ");
        std::ifstream file(sources);
        std::string first;
        std::getline(file, first);
        CHECK_CONTAINS(first, "large");
        CHECK_CONTAINS(first, "90.00%");
    }
}

TEST_CASE(noise_plans_fail_loudly)
{
    std::ostringstream out;
    std::ostringstream err;
    CHECK(run_cli({"edgenoise", "--plan", scratch_dir() + "/no_plan.txt"}, out, err) == 1);
    CHECK_CONTAINS(err.str(), "cannot open plan");

    const std::string unknown = write_text("unknown_plan.txt", "vdd 1.8\nstages x\n");
    CHECK(run_cli({"edgenoise", "--plan", unknown}, out, err) == 1);
    CHECK_CONTAINS(err.str(), "unknown key 'stages'");

    const std::string garbled = write_text("garbled_plan.txt", "carrier 4e9x\n");
    CHECK(run_cli({"phasenoise", "--plan", garbled}, out, err) == 1);
    CHECK_CONTAINS(err.str(), "is not a number");

    const std::string partial = write_text("partial_plan.txt", "carrier 4e9\noffset 1e6\n");
    CHECK(run_cli({"phasenoise", "--plan", partial}, out, err) == 1);
    CHECK_CONTAINS(err.str(), "needs carrier, isf and offset");

    const std::string isf = write_text("bad_isf.txt", "# theta_rad isf_rad_per_c\n0.1 2e12 7\n");
    const std::string with_isf = write_text("isf_plan.txt", "carrier 4e9\nisf " + isf + " 2\noffset 1e6\n");
    CHECK(run_cli({"phasenoise", "--plan", with_isf}, out, err) == 1);
    CHECK_CONTAINS(err.str(), "expected 'theta isf'");
    CHECK(out.str().empty());
}
