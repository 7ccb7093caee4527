// ------------------------------------------------------------------------
// divider.cpp    /16 and /64 outputs against the tank phase
// ------------------------------------------------------------------------
#include "divider.hpp"

#include "error.hpp"

#include <cmath>
#include <string>

namespace ilcm::model {

namespace {

bool first_half(double count, double period)
{
    const double position = count / period - std::floor(count / period);
    return position < 0.5;
}

}  // namespace

void Divider::start(int state, double phase)
{
    if (state < 0 || state >= lock_states)
        throw ModelError("divider: state " + std::to_string(state) + " outside 0 to 31");
    shift_ = state;
    const double now = count(phase);
    d64_ = first_half(now, 64.0);
    boundary_ = (std::floor(now / 32.0) + 1.0) * 32.0;
}

int Divider::state() const
{
    return static_cast<int>(((shift_ % lock_states) + lock_states) % lock_states);
}

bool Divider::d16i(double phase) const
{
    return first_half(count(phase), 16.0);
}

bool Divider::d16q(double phase) const
{
    return first_half(count(phase) - 4.0, 16.0);
}

double Divider::next_d64_phase() const
{
    return boundary_ + 0.5 * static_cast<double>(shift_);
}

void Divider::toggle_d64()
{
    d64_ = !d64_;
    boundary_ += 32.0;
}

}  // namespace ilcm::model
