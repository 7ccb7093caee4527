// ------------------------------------------------------------------------
// test_physics.cpp    tank, injection, divider and samplers
// ------------------------------------------------------------------------
#include "check.hpp"

#include "divider.hpp"
#include "injection.hpp"
#include "params.hpp"
#include "reference.hpp"
#include "simulator.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

using namespace ilcm::model;
using ilcm::model::test::cases_dir;

namespace {

constexpr double pi = 3.14159265358979323846;

Params typical()
{
    return read_params(cases_dir() + "/typical.params");
}

ControlOutputs fixed(int band, int code, bool injen)
{
    ControlOutputs outputs;
    outputs.band = band;
    outputs.code = code;
    outputs.trim = 32;
    outputs.injen = injen;
    return outputs;
}

// tank phase at time zero that puts theta on the first edge
double phase_for_theta(double theta, double frequency, double first_edge)
{
    return 100.0 - theta / (2.0 * pi) - frequency * first_edge;
}

}  // namespace

// ------------------------------------------------------------------------
// Injection
// ------------------------------------------------------------------------
TEST_CASE(theta_wraps_to_the_nearest_crossing)
{
    CHECK_NEAR(tank_theta(10.0), 0.0, 1e-12);
    CHECK_NEAR(tank_theta(9.9), 2.0 * pi * 0.1, 1e-9);
    CHECK_NEAR(tank_theta(10.6), -2.0 * pi * 0.1, 1e-9);
    CHECK_NEAR(tank_theta(10.25), pi / 2.0, 1e-9);
    CHECK_NEAR(tank_theta(10.75), pi / 2.0, 1e-9);
}

TEST_CASE(transfer_stable_point_and_beta)
{
    const Params params = typical();
    const Injection injection(params);
    const double rest = injection.stable_point();
    CHECK_NEAR(injection.kick(rest), 0.0, 1e-12);
    CHECK(injection.slope(rest) > 0.0);
    CHECK_NEAR(injection.beta(), params.inj_beta, 1e-5);
}

TEST_CASE(phase_step_decays_geometrically)
{
    const Params params = typical();
    const int band = 8, code = 30;
    const double f = params.tune.frequency(band, code);
    const double first = 1e-9;
    Reference reference(f / 16.0, first);
    FixedControl control(fixed(band, code, true));
    RunOptions options;
    const Injection injection(params);
    const double rest = injection.stable_point();
    options.tank_phase = phase_for_theta(rest, f, first);
    Simulator sim(params, control, reference, options);

    std::vector<double> theta;
    sim.on_edge = [&](const EdgeRecord& edge) { theta.push_back(edge.theta_before); };
    sim.run_until(first + 19.5 * 16.0 / f);
    CHECK(theta.size() == 20);
    CHECK_NEAR(theta.back(), rest, 1e-9);

    // reference 0.2 ps later from the next edge
    const double step = 0.2e-12;
    reference.add({sim.now(), f / 16.0, step});
    theta.clear();
    sim.run_until(sim.now() + 40.0 * 16.0 / f);
    const double first_error = -2.0 * pi * f * step;
    const double beta = params.inj_beta;
    for (std::size_t n = 0; n < theta.size(); ++n)
        CHECK_NEAR(theta[n] - rest, first_error * std::pow(1.0 - beta, n),
                   1e-3 * std::fabs(first_error));
}

TEST_CASE(frequency_offset_leaves_the_sawtooth)
{
    const Params params = typical();
    const int band = 8, code = 30;
    const double f = params.tune.frequency(band, code);
    const double offset = 3e-4;
    const double fref = f / (16.0 * (1.0 + offset));
    const double first = 1e-9;
    Reference reference(fref, first);
    FixedControl control(fixed(band, code, true));
    RunOptions options;
    options.tank_phase = phase_for_theta(Injection(params).stable_point(), f, first);
    Simulator sim(params, control, reference, options);

    std::vector<double> lane;
    sim.on_edge = [&](const EdgeRecord& edge) {
        if (edge.index >= 300 && edge.index < 400) {
            lane.push_back(edge.lane_before);
            lane.push_back(edge.lane_after);
        }
    };
    sim.run_until(first + 400.5 / fref);

    // phi_d = 2 pi 16 df / fout a reference period, with df = f - 16 fref
    const double drift = 2.0 * pi * 16.0 * (f - 16.0 * fref) / f;
    const double expected = drift / (2.0 * pi * f);
    const auto [low, high] = std::minmax_element(lane.begin(), lane.end());
    CHECK(lane.size() == 200);
    CHECK_NEAR(*high - *low, expected, 0.01 * expected);
}

// ------------------------------------------------------------------------
// Tank
// ------------------------------------------------------------------------
TEST_CASE(code_step_settles_with_dac_tau)
{
    const Params params = typical();
    const int band = 8;
    Reference reference(0.0, 0.0);
    FixedControl control(fixed(band, 20, false));
    Simulator sim(params, control, reference, RunOptions{});
    sim.run_until(50e-9);

    control.outputs().code = 21;
    sim.refresh();
    const double start = sim.now();
    const double start_phase = sim.tank().phase();
    const double tau = params.dac_tau_s;
    const double f20 = params.tune.frequency(band, 20);
    const double f21 = params.tune.frequency(band, 21);

    sim.run_until(start + tau);
    CHECK_NEAR(sim.tank().code_effective(), 21.0 - std::exp(-1.0), 1e-9);
    CHECK_NEAR(sim.tank().frequency(), f21 - (f21 - f20) * std::exp(-1.0), 1.0);

    const double span = 12.0 * tau;
    sim.run_until(start + span);
    CHECK_NEAR(sim.tank().frequency(), f21, 1e-5 * std::abs(f21 - f20));
    const double cycles = f21 * span - (f21 - f20) * tau * (1.0 - std::exp(-span / tau));
    CHECK_NEAR(sim.tank().phase() - start_phase, cycles, 1e-6);
}

TEST_CASE(code_settle_crosses_table_segments)
{
    const Params params = typical();
    const int band = 3;
    Reference reference(0.0, 0.0);
    FixedControl control(fixed(band, 0, false));
    Simulator sim(params, control, reference, RunOptions{});
    control.outputs().code = 63;
    sim.refresh();
    const double start_phase = sim.tank().phase();
    const double span = 10.0 * params.dac_tau_s;
    sim.run_until(span);

    // midpoint sum over the same trajectory
    const int steps = 200000;
    double cycles = 0.0;
    for (int i = 0; i < steps; ++i) {
        const double t = (i + 0.5) * span / steps;
        const double code = 63.0 - 63.0 * std::exp(-t / params.dac_tau_s);
        cycles += params.tune.frequency(band, code) * span / steps;
    }
    CHECK_NEAR(sim.tank().phase() - start_phase, cycles, 1e-4);
}

// ------------------------------------------------------------------------
// Divider
// ------------------------------------------------------------------------
TEST_CASE(divider_pol_and_slip_steps)
{
    Divider divider;
    divider.start(0, 0.0);
    CHECK(divider.d16i(0.1));
    CHECK(!divider.d16i(8.1));
    CHECK(!divider.d16q(0.1));
    CHECK(divider.d16q(4.1));
    CHECK(!divider.d16q(12.1));

    // POL: half an output period later
    divider.polarity_change();
    CHECK(divider.state() == 1);
    CHECK(!divider.d16i(0.25));
    CHECK(divider.d16i(0.75));

    // SLIP: one output period later
    divider.slip();
    CHECK(divider.state() == 3);
    CHECK(!divider.d16i(1.25));
    CHECK(divider.d16i(1.75));

    // all 32 states, and back
    for (int i = 0; i < 29; ++i)
        divider.polarity_change();
    CHECK(divider.state() == 0);
    CHECK(divider.shift() == 32);
    CHECK(!divider.d16i(15.9));
    CHECK(divider.d16i(16.1));
}

TEST_CASE(divider_d64_follows_the_count)
{
    Divider divider;
    divider.start(4, 10.0);
    CHECK(divider.d64());
    CHECK_NEAR(divider.next_d64_phase(), 34.0, 1e-12);
    divider.toggle_d64();
    CHECK(!divider.d64());
    CHECK_NEAR(divider.next_d64_phase(), 66.0, 1e-12);
    divider.slip();
    CHECK_NEAR(divider.next_d64_phase(), 67.0, 1e-12);
}

// ------------------------------------------------------------------------
// Samplers
// ------------------------------------------------------------------------
TEST_CASE(sampler_reads_an_early_core_as_one)
{
    const Params params = typical();
    const int band = 7;
    const int code = static_cast<int>(std::lround(params.tune.code_for(band, 4.0e9)));
    const double f = params.tune.frequency(band, code);
    const double first = 1e-9;

    for (double lead : {1e-12, -1e-12}) {
        Reference reference(f / 16.0, first);
        FixedControl control(fixed(band, code, false));
        Reference probe_reference(0.0, 0.0);
        FixedControl probe_control(fixed(band, code, false));
        const Simulator probe(params, probe_control, probe_reference, RunOptions{});
        const double cks = probe.sampler_offset(32);

        // D16I rises on the crossing at count 160, lead before CKS
        RunOptions options;
        options.tank_phase = 160.0 - f * (first + cks - lead);
        Simulator sim(params, control, reference, options);
        std::vector<EdgeRecord> edges;
        sim.on_edge = [&](const EdgeRecord& edge) { edges.push_back(edge); };
        sim.run_until(first + 0.5 * 16.0 / f);
        CHECK(edges.size() == 1);
        CHECK(edges[0].bbi == (lead > 0.0));
        CHECK(!edges[0].bbq);
    }
}

TEST_CASE(sampler_flips_at_the_offset_from_the_stable_point)
{
    const Params params = typical();
    Reference reference(0.0, 0.0);
    FixedControl control(fixed(7, 30, false));
    const Simulator sim(params, control, reference, RunOptions{});
    const double rest = Injection(params).stable_point();
    const double omega = 2.0 * pi * 16.0 * params.fref_hz;
    CHECK_NEAR(sim.sampler_offset(32), rest / omega + params.pd_offset_s, 1e-18);
    CHECK_NEAR(sim.sampler_offset(40) - sim.sampler_offset(32), 8.0 * params.trim_step_s, 1e-18);
}

// ------------------------------------------------------------------------
// Reference
// ------------------------------------------------------------------------
TEST_CASE(reference_stops_returns_and_jumps)
{
    Reference reference(250e6, 1e-9);
    reference.add({10e-9, 0.0});
    reference.add({30e-9, 243.75e6});
    reference.add({45e-9, 243.75e6, 10e-12});

    std::vector<double> edges;
    while (reference.next_edge() < 60e-9) {
        edges.push_back(reference.next_edge());
        reference.consume();
    }
    std::vector<double> expected = {1e-9, 5e-9, 9e-9};
    for (int k = 0; k < 8; ++k)
        expected.push_back(30e-9 + k / 243.75e6 + (k >= 4 ? 10e-12 : 0.0));
    CHECK(edges.size() == expected.size());
    for (std::size_t i = 0; i < expected.size(); ++i)
        CHECK_NEAR(edges[i], expected[i], 1e-18);
}
