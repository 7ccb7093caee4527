// ------------------------------------------------------------------------
// test_params.cpp    parameter file reader
// ------------------------------------------------------------------------
#include "check.hpp"

#include "params.hpp"

#include <cmath>

using namespace ilcm::model;
using ilcm::model::test::cases_dir;

namespace {

std::string case_file(const std::string& name)
{
    return cases_dir() + "/" + name;
}

}  // namespace

TEST_CASE(params_typical_reads)
{
    const Params params = read_params(case_file("typical.params"));
    CHECK(params.corner == "typical");
    CHECK_NEAR(params.fref_hz, 250e6, 1e-3);
    CHECK_NEAR(params.dac_tau_s, 5.6e-9, 1e-15);
    CHECK_NEAR(params.pd_offset_s, 3.4e-12, 1e-18);
    CHECK(params.inj_code == 41);
    CHECK(params.noise.has_value());
    CHECK(params.noise->osc.size() == 2);
    CHECK_NEAR(params.noise->inj_s, 150e-15, 1e-20);
    CHECK_NEAR(params.tune.frequency(0, 32), 4.34e9, 1.0);
    CHECK_NEAR(params.tune.frequency(0, 2), 0.5 * (4.392497e9 + 4.385422e9), 1.0);
}

TEST_CASE(params_without_noise_reads)
{
    const Params params = read_params(case_file("quiet.params"));
    CHECK(!params.noise.has_value());
}

TEST_CASE(params_tune_interpolates_and_inverts)
{
    const Params params = read_params(case_file("typical.params"));
    const double f = params.tune.frequency(9, 37.25);
    CHECK_NEAR(params.tune.code_for(9, f), 37.25, 1e-9);
    CHECK(params.tune.slope(9, 37.25) < 0.0);
    CHECK_NEAR(params.tune.highest(), 4.392497e9, 1.0);
}

TEST_CASE(params_missing_file_fails)
{
    CHECK_THROWS(read_params(case_file("absent.params")), "absent.params: cannot open");
}

TEST_CASE(params_garbled_number_fails)
{
    CHECK_THROWS(read_params(case_file("garbled.params")), "garbled.params:");
    CHECK_THROWS(read_params(case_file("garbled.params")), "pd_offset_ps: '3.4ps' is not a number");
}

TEST_CASE(params_incomplete_fails)
{
    CHECK_THROWS(read_params(case_file("incomplete.params")),
                 "incomplete.params: missing required key dac_tau_ns");
}

TEST_CASE(params_duplicate_scalar_fails)
{
    CHECK_THROWS(read_params(case_file("duplicate.params")), "trim_step_ps: repeats line");
}

TEST_CASE(params_unknown_key_fails)
{
    CHECK_THROWS(read_params(case_file("unknown.params")), "inj_gain: unknown key");
}

TEST_CASE(params_non_monotonic_tune_fails)
{
    CHECK_THROWS(read_params(case_file("nonmonotonic.params")),
                 "band 7 is not monotonic in code at code 28");
}

TEST_CASE(params_text_errors_name_the_line)
{
    const std::string head = "corner tt\nfref_hz 250e6\n";
    CHECK_THROWS(parse_params("", "empty.params"), "empty.params: no parameters");
    CHECK_THROWS(parse_params(head + "tune 3 8\n", "short.params"),
                 "short.params:3: tune: expected 3 values");
    CHECK_THROWS(parse_params(head + "tune 16 8 4e9\n", "band.params"),
                 "band.params:3: tune: 16 is outside 0 to 15");
    CHECK_THROWS(parse_params(head + "tune 1 8 4e9\ntune 1 8 4.1e9\n", "twice.params"),
                 "twice.params:4: tune: band 1 code 8 repeats line 3");
    CHECK_THROWS(parse_params(head + "noise_inj_fs 100\n", "partial.params"),
                 "partial.params: missing required key");
}
