// ------------------------------------------------------------------------
// reference.hpp    reference edge times with stops, steps and jumps
// ------------------------------------------------------------------------
#pragma once

#include <deque>

namespace ilcm::model {

// From its time on, a change sets the frequency (zero stops the
// reference, a positive value after a stop restarts it at that time) and
// delays the next edge by its shift. A frequency change takes effect from
// the last edge before it.
struct ReferenceChange {
    double time;
    double frequency;
    double shift = 0.0;
};

class Reference {
public:
    Reference(double frequency, double first_edge);

    void add(const ReferenceChange& change);

    double next_edge() const { return next_; }
    double frequency() const { return frequency_; }
    bool running() const { return frequency_ > 0.0; }
    long edges() const { return edges_; }

    void consume();

private:
    std::deque<ReferenceChange> changes_;
    double frequency_;
    double last_;
    double next_;
    long   edges_ = 0;

    void schedule();
};

}  // namespace ilcm::model
