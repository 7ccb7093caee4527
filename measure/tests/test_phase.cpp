// ------------------------------------------------------------------------
// test_phase.cpp    per-cycle phase, jitter, tank phase and code
// ------------------------------------------------------------------------
#include "check.hpp"
#include "phase.hpp"

#include <cmath>
#include <functional>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

namespace {

const double fref = 250e6;
const double t0 = 1.06e-9;
const double period = 1.0 / (16.0 * fref);

std::vector<double> reference_edges(int cycles)
{
    std::vector<double> edges;
    for (int k = 0; k <= cycles; ++k)
        edges.push_back(t0 + k / fref);
    return edges;
}

// Edge j of cycle k at t_ref[k] + j T_out + delay(k, j), scaled by ppm.
std::vector<double> lane_edges(const std::function<double(int, int)>& delay, double ppm = 0.0)
{
    std::vector<double> edges;
    for (int n = -3; n < 16 * 32 + 3; ++n) {
        const int k = n >= 0 ? n / 16 : -1;
        const int j = n >= 0 ? n % 16 : n + 16;
        edges.push_back(t0 + n * period * (1.0 + ppm * 1e-6) + delay(k, j));
    }
    return edges;
}

}  // namespace

// --- Lane phase ----------------------------------------------------------

TEST_CASE(phase_of_delayed_clock)
{
    const std::vector<LanePhase> phases
        = lane_phases(reference_edges(32), lane_edges([](int, int) { return 12e-12; }), period);
    CHECK(phases.size() == 32);
    for (const LanePhase& p : phases) {
        CHECK_NEAR(p.phase, 12e-12, 1e-18);
        CHECK_NEAR(p.jitter, 0.0, 1e-18);
    }
}

// Edges alternate about a phase beyond T_out/2, so each alone wraps to the
// other side, yet the cycle's mean must not be pulled towards zero.
TEST_CASE(phase_near_half_period)
{
    const auto delay = [](int, int j) { return j % 2 ? 125.7e-12 : 124.7e-12; };
    const std::vector<LanePhase> phases
        = lane_phases(reference_edges(32), lane_edges(delay), period);
    for (const LanePhase& p : phases) {
        CHECK_NEAR(p.phase, -124.8e-12, 1e-18);
        CHECK_NEAR(p.jitter, 1e-12, 1e-18);
    }
}

// --- Jitter within a period ----------------------------------------------

// 42 ppm drifts 0.1575 ps across the 15 intervals of one period and no more.
TEST_CASE(jitter_of_drifting_clock)
{
    const std::vector<LanePhase> phases
        = lane_phases(reference_edges(32), lane_edges([](int, int) { return 0.0; }, 42.0), period);
    for (std::size_t k = 0; k < phases.size(); ++k)
        CHECK_NEAR(phases[k].jitter, 15.0 * period * 42e-6, 1e-18);
    CHECK_NEAR(phases[31].phase - phases[16].phase, 15.0 / fref * 42e-6, 1e-18);
}

TEST_CASE(jitter_of_known_sawtooth)
{
    const auto sawtooth = [](int, int j) { return 2e-12 - 4e-12 * j / 15.0; };
    const std::vector<LanePhase> phases
        = lane_phases(reference_edges(32), lane_edges(sawtooth), period);
    for (const LanePhase& p : phases)
        CHECK_NEAR(p.jitter, 4e-12, 1e-18);
}

TEST_CASE(jitter_picks_worst_period)
{
    for (bool larger_first : {true, false}) {
        const double at_20 = larger_first ? 5e-12 : 3e-12;
        const double at_27 = larger_first ? 3e-12 : 5e-12;
        const auto delay = [=](int k, int j) {
            const double size = k == 20 ? at_20 : k == 27 ? at_27 : 1e-12;
            return size * (j % 4 == 1 ? 1.0 : 0.0);
        };
        const std::vector<LanePhase> phases
            = lane_phases(reference_edges(32), lane_edges(delay), period);
        const std::size_t worst = worst_period(phases, 16);
        CHECK(worst == (larger_first ? 20u : 27u));
        CHECK_NEAR(phases[worst].jitter, 5e-12, 1e-18);
    }
    const std::vector<LanePhase> flat(32, LanePhase{0.0, 1e-12});
    CHECK(worst_period(flat, 16) == 16u);
    CHECK_THROWS(worst_period(flat, 32), "no period");
}

TEST_CASE(phase_needs_a_crossing_in_every_cycle)
{
    std::vector<double> edges;
    for (double t : lane_edges([](int, int) { return 0.0; }))
        if (t < t0 + 5.0 / fref - period / 2.0 || t > t0 + 6.0 / fref - period / 2.0)
            edges.push_back(t);
    CHECK_THROWS(lane_phases(reference_edges(32), edges, period),
                 "no lane crossing in reference cycle 5");
    CHECK_THROWS(lane_phases({t0}, edges, period), "two reference edges");
}

// --- Tank phase ----------------------------------------------------------

TEST_CASE(tank_phase_at_pulse_centre)
{
    const std::vector<double> reference = reference_edges(8);
    std::vector<double> rising;
    std::vector<double> falling;
    for (std::size_t k = 0; k + 1 < reference.size(); ++k) {
        rising.push_back(reference[k] + 90e-12);
        falling.push_back(reference[k] + 210e-12);
    }
    const std::vector<double> centres = pulse_centres(rising, falling);
    CHECK(centres.size() == 8);
    CHECK_NEAR(centres[3] - reference[3], 150e-12, 1e-18);

    // Crossings of both polarities come every half period, so one 70 ps
    // after the centre reads as the one 55 ps before it.
    for (double offset : {7e-12, -7e-12, 60e-12, 70e-12}) {
        std::vector<double> crossings;
        for (int n = -4; n < 8 * 32 + 4; ++n)
            crossings.push_back(t0 + 150e-12 + offset + n * 0.5 * period);
        const std::vector<double> theta = tank_phases(reference, centres, crossings, period);
        CHECK(theta.size() == 8);
        const double expected = offset > 0.25 * period ? offset - 0.5 * period : offset;
        for (double value : theta)
            CHECK_NEAR(value, expected, 1e-18);
    }

    std::vector<double> gap = centres;
    gap.erase(gap.begin() + 4);
    CHECK_THROWS(tank_phases(reference, gap, {t0}, period), "no INJ pulse in reference cycle 4");
}

// --- Code ----------------------------------------------------------------

TEST_CASE(code_read_at_reference_edges)
{
    const std::vector<double> time{0.0, 1e-9, 2e-9, 3e-9};
    const std::vector<double> high{1.8, 1.8, 1.8, 1.8};
    const std::vector<double> low{0.0, 0.0, 0.0, 0.0};
    const std::vector<double> rising{0.0, 0.0, 1.8, 1.8};
    const std::vector<const std::vector<double>*> bits{&high, &low, &low, &rising, &low, &high};
    const std::vector<int> codes = sample_codes(time, bits, 0.9, {0.5e-9, 1.4e-9, 1.6e-9, 3e-9});
    CHECK(codes.size() == 4);
    CHECK(codes[0] == 33);
    CHECK(codes[1] == 33);
    CHECK(codes[2] == 37);
    CHECK(codes[3] == 37);
    CHECK_THROWS(sample_codes(time, bits, 0.9, {4e-9}), "outside the waveform");
}
