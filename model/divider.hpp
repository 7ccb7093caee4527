// ------------------------------------------------------------------------
// divider.hpp    /16 and /64 outputs against the tank phase
// ------------------------------------------------------------------------
#pragma once

namespace ilcm::model {

constexpr int lock_states = 32;

// The divider's count is the tank phase less a shift in half output
// periods. D16I rises where the count passes a multiple of 16 cycles, so
// its rising edge sits on a tank crossing. Every POL change adds one to
// the shift and every SLIP adds two, each moving the outputs later.
class Divider {
public:
    void start(int state, double phase);

    int state() const;
    long shift() const { return shift_; }
    void polarity_change() { ++shift_; }
    void slip() { shift_ += 2; }

    bool d16i(double phase) const;
    bool d16q(double phase) const;

    // D64 toggles each time the count passes a multiple of 32 cycles. A
    // kick or shift that moves the count back does not undo a toggle.
    bool d64() const { return d64_; }
    double next_d64_phase() const;
    void toggle_d64();

private:
    long   shift_    = 0;
    bool   d64_      = false;
    double boundary_ = 0.0;

    double count(double phase) const { return phase - 0.5 * static_cast<double>(shift_); }
};

}  // namespace ilcm::model
