// ------------------------------------------------------------------------
// simulator.cpp    event-driven phase-domain run of potter-ilcm
// ------------------------------------------------------------------------
#include "simulator.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace ilcm::model {

namespace {
constexpr double pi = 3.14159265358979323846;
constexpr double never = std::numeric_limits<double>::infinity();
}

Simulator::Simulator(const Params& params, Control& control, Reference& reference,
                     const RunOptions& options)
    : params_(params),
      control_(control),
      reference_(reference),
      tank_(params_.tune, params_.dac_tau_s),
      injection_(params_),
      pclk_half_(0.5 / options.pclk_hz),
      next_pclk_(0.5 / options.pclk_hz),
      output_rate_(2.0 * pi * 16.0 * params.fref_hz)
{
    if (!(options.pclk_hz > 0.0))
        throw ModelError("simulator: PCLK frequency must be positive");
    if (options.seed) {
        if (!params.noise)
            throw ModelError(params.file + ": a seeded run needs the noise lines");
        noise_ = std::make_unique<NoiseSource>(*params.noise, *options.seed);
    }

    // the core starts where the logic's reset values put it
    inputs_.rst_n = false;
    outputs_ = control_.evaluate(inputs_);
    tank_.start(outputs_.band, outputs_.code, options.tank_phase);
    divider_.start(options.divider_state, options.tank_phase);
    inputs_.d64 = divider_.d64();
    evaluate();
}

double Simulator::sampler_offset(int trim) const
{
    return injection_.stable_point() / output_rate_ + params_.pd_offset_s
         + (trim - 32) * params_.trim_step_s;
}

void Simulator::set_reset(bool asserted)
{
    inputs_.rst_n = !asserted;
    evaluate();
}

// ------------------------------------------------------------------------
// Logic
// ------------------------------------------------------------------------
void Simulator::evaluate()
{
    apply(control_.evaluate(inputs_));
}

void Simulator::apply(const ControlOutputs& next)
{
    if (next.band != tank_.band())
        tank_.set_band(next.band);
    if (next.code != tank_.code())
        tank_.set_code(next.code);
    if (next.trim < 0 || next.trim > 63)
        throw ModelError("simulator: trim " + std::to_string(next.trim) + " outside 0 to 63");
    if (next.pol != outputs_.pol)
        divider_.polarity_change();
    if (next.slip && !outputs_.slip)
        divider_.slip();
    if (next.lock && !outputs_.lock)
        lock_rise_ = now_;
    outputs_ = next;
}

// ------------------------------------------------------------------------
// Time
// ------------------------------------------------------------------------
void Simulator::advance_to(double time)
{
    if (time < now_)
        throw ModelError("simulator: event before the present time");
    const double dt = time - now_;
    tank_.advance(dt);
    if (noise_)
        tank_.kick(noise_->phase_walk(dt));
    now_ = time;
}

double Simulator::next_d64_time() const
{
    return now_ + tank_.time_to_phase(divider_.next_d64_phase());
}

void Simulator::step()
{
    const double reference = reference_.next_edge();
    const double d64 = next_d64_time();
    const double pclk = next_pclk_;
    if (reference <= d64 && reference <= pclk)
        reference_edge();
    else if (d64 <= pclk)
        d64_edge();
    else
        pclk_edge();
}

void Simulator::run_until(double time)
{
    while (std::min({reference_.next_edge(), next_d64_time(), next_pclk_}) <= time)
        step();
    advance_to(std::max(time, now_));
}

bool Simulator::run_until(const std::function<bool()>& done, double limit)
{
    while (!done()) {
        if (std::min({reference_.next_edge(), next_d64_time(), next_pclk_}) > limit) {
            advance_to(limit);
            return false;
        }
        step();
    }
    return true;
}

// ------------------------------------------------------------------------
// Reference edge
// ------------------------------------------------------------------------
void Simulator::reference_edge()
{
    advance_to(reference_.next_edge());
    const long index = reference_.edges();
    const double frequency = tank_.frequency();

    // sampler, on the phase that the pulse has not yet moved
    const double cks = tank_.phase() + frequency * sampler_offset(outputs_.trim);
    bbi_next_ = divider_.d16i(cks);
    bbq_next_ = divider_.d16q(cks);

    // injection pulse
    const double before = tank_theta(tank_.phase());
    const bool injected = outputs_.injen;
    if (injected) {
        double theta = before;
        if (noise_)
            theta = wrap_theta(theta - 2.0 * pi * frequency * noise_->edge_time());
        tank_.kick(injection_.kick(theta) / (2.0 * pi));
    }
    const double after = tank_theta(tank_.phase());

    if (on_edge) {
        const double rate = 2.0 * pi * frequency;
        const double lane_noise = noise_ ? noise_->buffer_time() : 0.0;
        on_edge(EdgeRecord{index, now_, before, after, before / rate + lane_noise,
                           after / rate + lane_noise, injected, bbi_next_, bbq_next_,
                           outputs_.band, outputs_.code, outputs_.trim,
                           tank_.code_effective(), outputs_.lock});
    }

    // CK4 rises on every fourth edge, before the samplers' new decisions
    if (index % 2 == 0) {
        inputs_.ck4 = index % 4 == 0;
        evaluate();
    }
    inputs_.bbi = bbi_next_;
    inputs_.bbq = bbq_next_;
    evaluate();
    reference_.consume();
}

// ------------------------------------------------------------------------
// D64 edge
// ------------------------------------------------------------------------
void Simulator::d64_edge()
{
    advance_to(next_d64_time());
    divider_.toggle_d64();
    inputs_.d64 = divider_.d64();
    evaluate();
}

// ------------------------------------------------------------------------
// PCLK edge and the APB master
// ------------------------------------------------------------------------
// The master changes its signals just after a rising edge, so the logic
// samples them on the next one.
void Simulator::pclk_edge()
{
    advance_to(next_pclk_);
    next_pclk_ += pclk_half_;
    inputs_.pclk = !inputs_.pclk;
    if (!inputs_.pclk) {
        evaluate();
        return;
    }

    Transfer* active = bus_.empty() ? nullptr : &bus_.front();
    const bool completes = active && active->phase == 2 && outputs_.pready;
    if (completes) {
        active->read = outputs_.prdata;
        active->error = outputs_.pslverr;
    }
    evaluate();

    if (completes) {
        active->phase = 3;
        inputs_.psel = false;
        inputs_.penable = false;
    } else if (active && active->phase == 1) {
        active->phase = 2;
        inputs_.penable = true;
    } else if (active && active->phase == 0) {
        active->phase = 1;
        inputs_.psel = true;
        inputs_.penable = false;
        inputs_.pwrite = active->write;
        inputs_.paddr = active->address;
        inputs_.pwdata = active->data;
    }
    evaluate();
}

std::uint32_t Simulator::transfer(bool write, std::uint8_t address, std::uint32_t data)
{
    bus_.push_back(Transfer{write, address, data});
    const double limit = now_ + 64.0 * pclk_half_;
    if (!run_until([this] { return bus_.front().phase == 3; }, limit))
        throw ModelError("simulator: APB transfer at address " + std::to_string(address)
                         + " did not complete");
    const Transfer done = bus_.front();
    bus_.pop_front();
    if (done.error)
        throw ModelError("simulator: APB slave error at address " + std::to_string(address));
    return done.read;
}

std::uint32_t Simulator::apb_read(std::uint8_t address)
{
    return transfer(false, address, 0);
}

void Simulator::apb_write(std::uint8_t address, std::uint32_t data)
{
    transfer(true, address, data);
}

}  // namespace ilcm::model
