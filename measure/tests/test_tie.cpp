// ------------------------------------------------------------------------
// test_tie.cpp    time-interval error of displaced edges
// ------------------------------------------------------------------------
#include "check.hpp"
#include "tie.hpp"

#include <algorithm>

using namespace ilcm::measure;
using namespace ilcm::measure::test;

namespace {

const double frequency = 4e9;
const double period = 1.0 / frequency;

std::vector<double> displaced_edges(const std::vector<double>& pattern, double offset, int count)
{
    std::vector<double> edges;
    for (int n = 0; n < count; ++n)
        edges.push_back(37e-9 + offset + n * period + pattern[n % pattern.size()]);
    return edges;
}

}  // namespace

TEST_CASE(tie_of_known_pattern)
{
    const std::vector<double> pattern{1e-12, -1e-12, 2e-12, -0.5e-12};
    for (double offset : {0.0, 61e-12, -100e-12}) {
        const std::vector<double> tie
            = time_interval_error(displaced_edges(pattern, offset, 64), frequency);
        CHECK(tie.size() == 64);
        CHECK_NEAR(peak_to_peak(tie), 3e-12, 1e-18);

        // late edges read positive, around the fitted phase of +0.375 ps
        CHECK_NEAR(tie[2], 1.625e-12, 1e-18);
        CHECK_NEAR(tie[1], -1.375e-12, 1e-18);
    }
}

TEST_CASE(tie_of_constant_displacement_is_zero)
{
    const std::vector<double> tie
        = time_interval_error(displaced_edges({17e-12}, 0.0, 64), frequency);
    CHECK_NEAR(peak_to_peak(tie), 0.0, 1e-18);
}

TEST_CASE(tie_keeps_place_over_missing_edge)
{
    std::vector<double> edges = displaced_edges({1e-12, -1e-12, 2e-12, -0.5e-12}, 0.0, 64);
    edges.erase(edges.begin() + 5);
    CHECK_NEAR(peak_to_peak(time_interval_error(edges, frequency)), 3e-12, 1e-18);
}

TEST_CASE(tie_needs_two_edges)
{
    CHECK_THROWS(time_interval_error({1e-9}, frequency), "needs two crossings");
}
