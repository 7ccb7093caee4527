// ------------------------------------------------------------------------
// test_logic.cpp    cold starts and loss of reference with ilcm_ctrl
// ------------------------------------------------------------------------
#include "check.hpp"

#include "params.hpp"
#include "runs.hpp"

#include <cstdio>

using namespace ilcm::model;
using ilcm::model::test::cases_dir;

namespace {

// architecture's start-up budget, reset release to LOCK
constexpr double lock_budget = 31.8e-6;

void cold_start_locks(const std::string& file, double fref)
{
    const Params params = read_params(cases_dir() + "/" + file);
    Chip chip(params, fref, RunOptions{});
    const ColdResult result = chip.cold_start(200e-6, {});
    CHECK(result.locked);
    if (result.lock_time > lock_budget) {
        char detail[120];
        std::snprintf(detail, sizeof detail, "%s at %.2f MHz: LOCK after %.2f us", file.c_str(),
                      fref * 1e-6, result.lock_time * 1e6);
        CHECK_CONTAINS(std::string(detail), "within the 31.8 us budget");
    }
}

}  // namespace

TEST_CASE(cold_start_locks_at_the_low_reference)
{
    cold_start_locks("typical.params", 243.75e6);
}

TEST_CASE(cold_start_locks_at_the_centre_reference)
{
    cold_start_locks("typical.params", 250e6);
}

TEST_CASE(cold_start_locks_at_the_high_reference)
{
    cold_start_locks("typical.params", 256.25e6);
}

TEST_CASE(lor_clears_lock_when_the_reference_stops)
{
    const Params params = read_params(cases_dir() + "/typical.params");
    Chip chip(params, params.fref_hz, RunOptions{});
    const ColdResult result = chip.cold_start(200e-6, {});
    CHECK(result.locked);

    // stop just after an edge; LOCK must fall with LOR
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

    // 8 quiet D64 periods and two synchronising ones, about 2.6 ns each
    CHECK(sim.now() - stop < 12.0 * 64.0 / 4e9 + 1e-9);
}
