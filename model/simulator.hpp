// ------------------------------------------------------------------------
// simulator.hpp    event-driven phase-domain run of potter-ilcm
// ------------------------------------------------------------------------
#pragma once

#include "control.hpp"
#include "divider.hpp"
#include "injection.hpp"
#include "noise.hpp"
#include "params.hpp"
#include "reference.hpp"
#include "tank.hpp"

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <optional>

namespace ilcm::model {

struct RunOptions {
    int    divider_state = 0;
    double tank_phase    = 0.0;          // cycles at time zero
    double pclk_hz       = 50e6;
    std::optional<unsigned long long> seed;   // seeded noise when set
};

// One reference edge, at the injection pulse centre. Thetas are the
// tank's (tank_theta), before and after the pulse, and the lane's time
// error against the reference is theta over the output's angular rate.
struct EdgeRecord {
    long   index;
    double time;
    double theta_before;
    double theta_after;
    double lane_before;
    double lane_after;
    bool   injected;
    bool   bbi;
    bool   bbq;
    int    band;
    int    code;
    int    trim;
    double code_effective;
    bool   lock;
};

class Simulator {
public:
    Simulator(const Params& params, Control& control, Reference& reference,
              const RunOptions& options);

    void set_reset(bool asserted);
    void refresh() { evaluate(); }

    double now() const { return now_; }
    void run_until(double time);
    bool run_until(const std::function<bool()>& done, double limit);

    std::uint32_t apb_read(std::uint8_t address);
    void apb_write(std::uint8_t address, std::uint32_t data);

    const ControlOutputs& outputs() const { return outputs_; }
    double lock_rise() const { return lock_rise_; }
    const Params& params() const { return params_; }
    const Tank& tank() const { return tank_; }
    const Divider& divider() const { return divider_; }
    const Injection& injection() const { return injection_; }
    Reference& reference() { return reference_; }

    // CKS against the pulse centre at a trim
    double sampler_offset(int trim) const;
    double output_rate() const { return output_rate_; }

    std::function<void(const EdgeRecord&)> on_edge;

private:
    struct Transfer {
        bool          write;
        std::uint8_t  address;
        std::uint32_t data;
        std::uint32_t read = 0;
        int           phase = 0;       // 0 waiting, 1 setup, 2 access, 3 done
        bool          error = false;
    };

    const Params  params_;
    Control&      control_;
    Reference&    reference_;
    Tank          tank_;
    Divider       divider_;
    Injection     injection_;
    std::unique_ptr<NoiseSource> noise_;

    ControlInputs  inputs_;
    ControlOutputs outputs_;
    double now_         = 0.0;
    double lock_rise_   = -1.0;
    double pclk_half_;
    double next_pclk_;
    double output_rate_;
    bool   bbi_next_    = false;
    bool   bbq_next_    = false;
    std::deque<Transfer> bus_;

    void evaluate();
    void apply(const ControlOutputs& next);
    void advance_to(double time);
    double next_d64_time() const;
    void step();

    void reference_edge();
    void d64_edge();
    void pclk_edge();

    std::uint32_t transfer(bool write, std::uint8_t address, std::uint32_t data);
};

}  // namespace ilcm::model
