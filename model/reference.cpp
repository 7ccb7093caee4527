// ------------------------------------------------------------------------
// reference.cpp    reference edge times with stops, steps and jumps
// ------------------------------------------------------------------------
#include "reference.hpp"

#include "error.hpp"

#include <algorithm>
#include <limits>

namespace ilcm::model {

namespace {
constexpr double never = std::numeric_limits<double>::infinity();
}

Reference::Reference(double frequency, double first_edge)
    : frequency_(frequency), last_(-never), next_(frequency > 0.0 ? first_edge : never)
{
    if (frequency < 0.0)
        throw ModelError("reference: negative frequency");
}

void Reference::add(const ReferenceChange& change)
{
    if (change.frequency < 0.0)
        throw ModelError("reference: negative frequency");
    if (change.time < last_)
        throw ModelError("reference: a change must come after the last edge");
    const auto at = std::upper_bound(
        changes_.begin(), changes_.end(), change.time,
        [](double time, const ReferenceChange& other) { return time < other.time; });
    changes_.insert(at, change);
    schedule();
}

void Reference::consume()
{
    if (next_ == never)
        throw ModelError("reference: no edge to consume");
    last_ = next_;
    ++edges_;
    next_ = frequency_ > 0.0 ? last_ + 1.0 / frequency_ : never;
    schedule();
}

// apply every change that falls before the edge it would move
void Reference::schedule()
{
    while (!changes_.empty() && changes_.front().time <= next_) {
        const ReferenceChange change = changes_.front();
        changes_.pop_front();

        if (change.frequency == 0.0) {
            frequency_ = 0.0;
            next_ = never;
        } else if (frequency_ == 0.0) {
            frequency_ = change.frequency;
            next_ = change.time;
        } else {
            frequency_ = change.frequency;
            next_ = (last_ == -never ? next_ : last_ + 1.0 / frequency_);
        }
        next_ += change.shift;
    }
}

}  // namespace ilcm::model
