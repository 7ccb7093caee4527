// ------------------------------------------------------------------------
// phase.hpp    per-cycle phase of the lane and the tank
// ------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace ilcm::measure {

// x reduced into (-period/2, period/2]
double wrap(double x, double period);

// Mean of phases of the given period, taken about the first so that values
// on both sides of +/-period/2 average correctly, and wrapped again.
double circular_mean(const std::vector<double>& phases, double period);

// Midpoints of each rising crossing and the falling crossing after it.
std::vector<double> pulse_centres(const std::vector<double>& rising,
                                  const std::vector<double>& falling);

struct LanePhase {
    double phase;     // mean of wrapped t - t_ref[k], a late lane positive
    double jitter;    // peak-to-peak TIE within the period
};

// One entry for each cycle [reference[k], reference[k + 1]), from the
// lane's rising crossings there. Throws for a cycle without a crossing.
std::vector<LanePhase> lane_phases(const std::vector<double>& reference,
                                   const std::vector<double>& rising, double period);

// Cycle of the largest jitter from first on, the earliest of equals.
std::size_t worst_period(const std::vector<LanePhase>& phases, std::size_t first);

// Tank crossing nearest each pulse centre, less the centre, wrapped into
// (-period/4, period/4]. The pulse of cycle k is the first centre in
// [reference[k], reference[k + 1]), and a cycle without one throws.
std::vector<double> tank_phases(const std::vector<double>& reference,
                                const std::vector<double>& centres,
                                const std::vector<double>& tank_crossings, double period);

// Code read at each reference edge from bit columns, most significant
// first, each bit high above level.
std::vector<int> sample_codes(const std::vector<double>& time,
                              const std::vector<const std::vector<double>*>& bits,
                              double level, const std::vector<double>& reference);

}  // namespace ilcm::measure
