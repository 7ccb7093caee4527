// ------------------------------------------------------------------------
// test_waveform.cpp    loading wrdata tables and their failures
// ------------------------------------------------------------------------
#include "check.hpp"
#include "waveform.hpp"

using namespace ilcm::measure;
using namespace ilcm::measure::test;

namespace {

std::string case_file(const std::string& name)
{
    return cases_dir() + "/" + name;
}

}  // namespace

// --- Good input ----------------------------------------------------------

TEST_CASE(waveform_reads_named_columns)
{
    const Waveform wave = Waveform::load(case_file("good.txt"));
    CHECK(wave.size() == 3);
    CHECK(wave.names().size() == 4);
    CHECK(wave.time()[2] == 2.5e-12);
    CHECK(wave.column("v(lanep)")[2] == 1.0);
    CHECK(wave.column("I(VDDA)")[1] == -5e-3);
    CHECK_NEAR(wave.difference("v(lanep)", "v(lanen)")[1], 0.1, 1e-15);
    CHECK_NEAR(wave.difference("v(lanep)", "")[1], 0.95, 0.0);
}

// --- Bad input -----------------------------------------------------------

TEST_CASE(waveform_missing_file_fails)
{
    const std::string path = case_file("absent.txt");
    CHECK_THROWS(Waveform::load(path), path);
}

TEST_CASE(waveform_empty_file_fails)
{
    CHECK_THROWS(Waveform::load(case_file("empty.txt")), "empty.txt: file is empty");
}

TEST_CASE(waveform_header_only_fails)
{
    CHECK_THROWS(Waveform::load(case_file("header_only.txt")), "header_only.txt: header only");
}

TEST_CASE(waveform_garbled_row_fails)
{
    CHECK_THROWS(Waveform::load(case_file("garbled.txt")), "garbled.txt:3: '9.00628#1e-01'");
}

TEST_CASE(waveform_short_row_fails)
{
    CHECK_THROWS(Waveform::load(case_file("short_row.txt")), "short_row.txt:4: 2 values");
}

TEST_CASE(waveform_backward_time_fails)
{
    CHECK_THROWS(Waveform::load(case_file("time_backwards.txt")),
                 "time_backwards.txt:4: time does not increase");
}

TEST_CASE(waveform_repeated_time_keeps_last_sample)
{
    const Waveform wave = Waveform::load(case_file("repeated_time.txt"));
    CHECK(wave.size() == 3);
    CHECK(wave.time()[1] == 1e-13);
    CHECK(wave.column("v(lanep)")[1] == 9.01256604e-01);
    CHECK(wave.time()[2] == 2e-13);
}

TEST_CASE(waveform_missing_header_fails)
{
    CHECK_THROWS(Waveform::load(case_file("no_header.txt")), "no_header.txt:1: first line");
}

TEST_CASE(waveform_unknown_column_fails)
{
    const Waveform wave = Waveform::load(case_file("good.txt"));
    CHECK_THROWS(wave.column("v(nope)"), "good.txt: no column 'v(nope)'");
    CHECK_THROWS(wave.difference("v(lanep)", "v(nope)"), "v(nope)");
}

TEST_CASE(waveform_rejects_bad_tables_in_memory)
{
    CHECK_THROWS(Waveform("memory", {"time", "v(a)"}, {{0.0, 2.0, 1.0}, {0.0, 0.0, 0.0}}),
                 "time does not increase at sample 2");
    CHECK_THROWS(Waveform("memory", {"time", "v(a)"}, {{0.0, 1.0}, {0.0}}), "holds 1 samples");
    CHECK_THROWS(Waveform("memory", {"frequency", "v(a)"}, {{0.0, 1.0}, {0.0, 0.0}}),
                 "expected 'time'");
}
