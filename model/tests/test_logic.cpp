// ------------------------------------------------------------------------
// test_logic.cpp    cold starts and loss of reference with ilcm_ctrl
// ------------------------------------------------------------------------
#include "check.hpp"

#include "params.hpp"
#include "runs.hpp"

#include <cstdint>
#include <cstdio>
#include <utility>

using namespace ilcm::model;
using ilcm::model::test::cases_dir;

namespace {

// reset release to LOCK, the start-up budget of the architecture
constexpr double lock_budget = 31.8e-6;
// reset release to LOCK, the specification's row
constexpr double spec_lock_time = 40e-6;
constexpr double cold_limit  = 200e-6;

// A parameter file of tests/cases/model by name
Params case_file(const std::string& name)
{
    return read_params(cases_dir() + "/" + name + ".params");
}

// FLAGS.CALERR, set while CALERR is high and kept until cleared
constexpr std::uint8_t flags_address = 0x10;
constexpr std::uint32_t flags_calerr = 1u << 2;

// A cold start at the corner's reference on the oscillator bench's tuning
// at that corner (osc_CORNER.params, every other parameter made-up). LOCK
// must come without CALERR ever set.
void cold_start_on_circuit_tuning(const std::string& corner, double fref)
{
    Chip chip(case_file("osc_" + corner), fref, RunOptions{});
    const ColdResult result = chip.cold_start(cold_limit, {});
    const bool calerr = (chip.sim().apb_read(flags_address) & flags_calerr) != 0;
    if (result.locked && !calerr)
        return;
    const PhaseMark& last = result.phases.back();
    char line[160];
    std::snprintf(line, sizeof line,
                  "%s at %.2f MHz: %s%s, last state %s at %.2f us on band %d code %d",
                  corner.c_str(), fref * 1e-6, result.locked ? "LOCK" : "no LOCK",
                  calerr ? " with CALERR" : "", state_name(last.state).c_str(),
                  last.time * 1e6, last.band, last.code);
    CHECK_CONTAINS(std::string(line), "LOCK without CALERR");
}

// Every made-up corner at one reference frequency. The message lists each
// corner that missed.
void cold_starts_lock(double fref)
{
    std::string misses;
    for (const char* name : {"typical", "slow", "fast"}) {
        Chip chip(case_file(name), fref, RunOptions{});
        const ColdResult result = chip.cold_start(cold_limit, {});
        char line[96];
        if (!result.locked)
            std::snprintf(line, sizeof line, " %s: no LOCK;", name);
        else if (result.lock_time > lock_budget)
            std::snprintf(line, sizeof line, " %s: LOCK after %.2f us;", name,
                          result.lock_time * 1e6);
        else
            continue;
        misses += line;
    }
    if (!misses.empty())
        CHECK_CONTAINS("within 31.8 us at " + std::to_string(fref * 1e-6) + " MHz:" + misses,
                       "no misses");
}

ColdResult lock_at(Chip& chip)
{
    const ColdResult result = chip.cold_start(cold_limit, {});
    CHECK(result.locked);
    return result;
}

}  // namespace

// ------------------------------------------------------------------------
// Cold start
// ------------------------------------------------------------------------
TEST_CASE(cold_start_locks_at_the_low_reference)
{
    cold_starts_lock(243.75e6);
}

TEST_CASE(cold_start_locks_at_the_centre_reference)
{
    cold_starts_lock(250e6);
}

TEST_CASE(cold_start_locks_at_the_high_reference)
{
    cold_starts_lock(256.25e6);
}

// ------------------------------------------------------------------------
// Cold start on the circuit's tuning
// ------------------------------------------------------------------------
TEST_CASE(cold_start_on_the_circuit_tuning_locks_at_tt)
{
    cold_start_on_circuit_tuning("tt", 250e6);
}

TEST_CASE(cold_start_on_the_circuit_tuning_locks_at_ss)
{
    cold_start_on_circuit_tuning("ss", 256.25e6);
}

TEST_CASE(cold_start_on_the_circuit_tuning_locks_at_ff)
{
    cold_start_on_circuit_tuning("ff", 243.75e6);
}

// The specification's reset-to-LOCK row, at each corner's reference
TEST_CASE(cold_start_on_the_circuit_tuning_within_40_us)
{
    std::string misses;
    for (const auto& [corner, fref] : {std::pair<const char*, double>{"tt", 250e6},
                                       {"ss", 256.25e6}, {"ff", 243.75e6}}) {
        Chip chip(case_file(std::string("osc_") + corner), fref, RunOptions{});
        const ColdResult result = chip.cold_start(cold_limit, {});
        if (result.locked && result.lock_time <= spec_lock_time)
            continue;
        char line[96];
        std::snprintf(line, sizeof line, " %s: %s %.2f us;", corner,
                      result.locked ? "LOCK after" : "no LOCK in", result.locked
                      ? result.lock_time * 1e6 : cold_limit * 1e6);
        misses += line;
    }
    if (!misses.empty())
        CHECK_CONTAINS("within 40 us:" + misses, "no misses");
}

// ------------------------------------------------------------------------
// Loss of reference
// ------------------------------------------------------------------------
TEST_CASE(lor_clears_lock_when_the_reference_stops)
{
    const Params params = case_file("typical");
    Chip chip(params, params.fref_hz, RunOptions{});
    lock_at(chip);

    Simulator& sim = chip.sim();
    const double stop = sim.now();
    chip.reference().add({stop, 0.0});
    bool lock_with_lor = false;
    const bool cleared = sim.run_until(
        [&] {
            lock_with_lor = lock_with_lor || (sim.outputs().lor && sim.outputs().lock);
            return !sim.outputs().lock;
        },
        stop + 2e-6);
    CHECK(cleared);
    CHECK(sim.outputs().lor);
    CHECK(!lock_with_lor);
    CHECK(!sim.outputs().injen);

    // 8 quiet D64 periods and the synchronising ones, 16 ns each
    CHECK(sim.now() - stop < 12 * 16e-9);
}

TEST_CASE(reference_returns_at_another_frequency_and_relocks)
{
    const Params params = case_file("typical");
    Chip chip(params, 243.75e6, RunOptions{});
    lock_at(chip);

    // stop for 2 us, return at 250 MHz
    Simulator& sim = chip.sim();
    const double stop = sim.now();
    chip.reference().add({stop, 0.0});
    chip.reference().add({stop + 2e-6, 250e6});
    sim.run_until(stop + 2e-6);
    CHECK(sim.outputs().lor);
    CHECK(!sim.outputs().lock);

    const bool relocked = sim.run_until([&] { return sim.outputs().lock; }, stop + 2e-6 + 100e-6);
    CHECK(relocked);
    const double relock = sim.now() - stop - 2e-6;
    if (relock > lock_budget) {
        char line[96];
        std::snprintf(line, sizeof line, "LOCK %.2f us after the reference returned", relock * 1e6);
        CHECK_CONTAINS(std::string(line), "within 31.8 us");
    }
}
