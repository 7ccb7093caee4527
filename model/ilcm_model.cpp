// ------------------------------------------------------------------------
// ilcm_model.cpp    command-line front end of the phase-domain model
// ------------------------------------------------------------------------
#include "error.hpp"
#include "noise.hpp"
#include "params.hpp"
#include "runs.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <string>
#include <vector>

using namespace ilcm::model;

namespace {

constexpr double cold_limit   = 200e-6;
constexpr double tie_window   = 10e-6;
constexpr double track_settle = 2e-6;
constexpr double track_limit  = 50e-6;
constexpr int    track_codes  = 2;
constexpr double pi           = 3.14159265358979323846;

const char* const usage =
    "usage: ilcm_model PARAMS cold [--fref-hz F] [--state S] [--seed N] [--trace FILE]\n"
    "       ilcm_model PARAMS figures\n"
    "       ilcm_model PARAMS step --band B --code C --step-ps P --cycles N [--fref-hz F]\n";

struct UsageError {
    std::string message;
};

// ------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------
class Options {
public:
    Options(int argc, char** argv, int first, const std::vector<std::string>& known)
    {
        for (int i = first; i < argc; ++i) {
            const std::string name = argv[i];
            bool allowed = false;
            for (const std::string& key : known)
                allowed = allowed || key == name;
            if (!allowed)
                throw UsageError{"unknown option " + name};
            if (i + 1 >= argc)
                throw UsageError{name + " needs a value"};
            if (values_.count(name))
                throw UsageError{name + " given twice"};
            values_[name] = argv[++i];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    std::string text(const std::string& name) const
    {
        if (!has(name))
            throw UsageError{"missing " + name};
        return values_.at(name);
    }

    double number(const std::string& name) const
    {
        const std::string value = text(name);
        errno = 0;
        char* end = nullptr;
        const double parsed = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(parsed))
            throw UsageError{name + ": '" + value + "' is not a number"};
        return parsed;
    }

    long integer(const std::string& name, long low, long high) const
    {
        const std::string value = text(name);
        errno = 0;
        char* end = nullptr;
        const long parsed = std::strtol(value.c_str(), &end, 10);
        if (value.empty() || *end != '\0' || errno == ERANGE || parsed < low || parsed > high)
            throw UsageError{name + ": '" + value + "' is not an integer from "
                             + std::to_string(low) + " to " + std::to_string(high)};
        return parsed;
    }

private:
    std::map<std::string, std::string> values_;
};

void figure(const char* name, double value, int digits)
{
    std::printf("%-22s = %.*f\n", name, digits, value);
}

// ------------------------------------------------------------------------
// cold
// ------------------------------------------------------------------------
int run_cold(const Params& params, const Options& options)
{
    const double fref = options.has("--fref-hz") ? options.number("--fref-hz") : params.fref_hz;
    RunOptions run;
    if (options.has("--state"))
        run.divider_state = static_cast<int>(options.integer("--state", 0, lock_states - 1));
    if (options.has("--seed"))
        run.seed = static_cast<unsigned long long>(options.integer("--seed", 0, 2147483647L));

    std::ofstream trace;
    if (options.has("--trace")) {
        trace.open(options.text("--trace"));
        if (!trace)
            throw ModelError(options.text("--trace") + ": cannot write the trace");
        trace << "# time_us band code trim phase_error_ps\n";
    }

    Chip chip(params, fref, run);
    if (trace.is_open())
        chip.sim().on_edge = [&](const EdgeRecord& edge) {
            char line[96];
            std::snprintf(line, sizeof line, "%.4f %d %d %d %.3f\n",
                          (edge.time - Chip::reset_release) * 1e6, edge.band, edge.code,
                          edge.trim, edge.lane_before * 1e12);
            trace << line;
        };

    std::printf("# model, %s, fref %.4f MHz, divider state %d%s\n", params.file.c_str(),
                fref * 1e-6, run.divider_state, run.seed ? ", seeded noise" : ", noiseless");
    std::printf("# %9s  %-14s %4s %4s %4s\n", "time_us", "phase", "band", "code", "trim");
    const ColdResult result = chip.cold_start(cold_limit, [](const PhaseMark& phase) {
        std::printf("  %9.3f  %-14s %4d %4d %4d\n", phase.time * 1e6,
                    state_name(phase.state).c_str(), phase.band, phase.code, phase.trim);
    });
    if (!result.locked) {
        std::fflush(stdout);
        std::fprintf(stderr, "ilcm_model: no LOCK within %.0f us\n", cold_limit * 1e6);
        return 1;
    }
    const ControlOutputs& outputs = chip.sim().outputs();
    figure("lock_us", result.lock_time * 1e6, 3);
    figure("rest_band", outputs.band, 0);
    figure("rest_code", outputs.code, 0);
    figure("rest_trim", outputs.trim, 0);
    if (trace.is_open()) {
        trace.flush();
        if (!trace)
            throw ModelError(options.text("--trace") + ": write failed");
    }
    return 0;
}

// ------------------------------------------------------------------------
// figures
// ------------------------------------------------------------------------
int run_figures(const Params& params)
{
    // an estimate needs the noise lines, so fail before the long runs
    const JitterEstimate jitter = random_jitter(params, params.inj_beta);
    const double fref = params.fref_hz;
    std::printf("# model figures, %s, corner %s\n", params.file.c_str(), params.corner.c_str());

    // lock time, worst over the reference's ends and centre and all divider states
    const std::vector<double> frefs = {fref * 0.975, fref, fref * 1.025};
    const LockSweep sweep = lock_sweep(params, frefs, cold_limit);
    int status = 0;
    if (sweep.failures) {
        std::fflush(stdout);
        std::fprintf(stderr, "ilcm_model: %d of %zu cold starts reached no LOCK within %.0f us, "
                     "the first at %.4f MHz and state %d\n", sweep.failures,
                     frefs.size() * lock_states, cold_limit * 1e6, sweep.first_fail_fref * 1e-6,
                     sweep.first_fail_state);
        status = 1;
    }
    figure("lock_us", sweep.failures ? cold_limit * 1e6 : sweep.worst_time * 1e6, 3);
    figure("lock_worst_fref_mhz", sweep.failures ? sweep.first_fail_fref * 1e-6 : sweep.worst_fref * 1e-6, 4);
    figure("lock_worst_state", sweep.failures ? sweep.first_fail_state : sweep.worst_state, 0);
    figure("lock_failures", sweep.failures, 0);

    // random jitter, an estimate from the noise lines
    std::printf("# rj is an estimate from the noise lines, 10 kHz to 100 MHz, reference excluded\n");
    figure("rj_ps", jitter.total_s * 1e12, 4);
    figure("rj_osc_ps", jitter.osc_s * 1e12, 4);
    figure("rj_inj_ps", jitter.inj_s * 1e12, 4);
    figure("rj_dac_ps", jitter.dac_s * 1e12, 4);
    figure("rj_buf_ps", jitter.buf_s * 1e12, 4);

    // static figures from the file
    figure("div_margin_pct", 100.0 * (params.div_fmax_hz / params.tune.highest() - 1.0), 2);
    figure("pd_offset_ps", std::fabs(params.pd_offset_s) * 1e12, 3);
    figure("pd_offset_signed_ps", params.pd_offset_s * 1e12, 3);
    figure("lock_range_pct", std::min(params.inj_range_low_pct, params.inj_range_high_pct), 4);

    // rest, TIE and tracking from the 250 MHz cold start at state 0
    Chip chip(params, fref, RunOptions{});
    const ColdResult cold = chip.cold_start(cold_limit, {});
    if (!cold.locked) {
        std::fflush(stdout);
        std::fprintf(stderr, "ilcm_model: the cold start at %.4f MHz, state 0, reached no LOCK\n",
                     fref * 1e-6);
        return 1;
    }
    const ControlOutputs rest = chip.sim().outputs();
    figure("rest_band", rest.band, 0);
    figure("rest_code", rest.code, 0);
    figure("rest_trim", rest.trim, 0);

    int code_moves = 0;
    const double tie = tie_peak_to_peak(chip, tie_window, code_moves);
    figure("tie_pp_ps", tie * 1e12, 3);
    figure("tie_code_moves", code_moves, 0);

    // track_bw_mhz is 1 / (2 pi t), where t runs from a reference frequency
    // step worth two codes, made 2 us after the TIE window, to the code's
    // first move.
    chip.sim().run_until(chip.sim().now() + track_settle);
    const TrackResult track = track_step(chip, track_codes, track_limit);
    if (!track.moved || track.code_after != track.code_before + 1 || !track.locked) {
        std::fflush(stdout);
        std::fprintf(stderr, "ilcm_model: after a two-code frequency step the code went from "
                     "%d to %d with LOCK %s (limit %.0f us)\n", track.code_before,
                     track.code_after, track.locked ? "high" : "low", track_limit * 1e6);
        return 1;
    }
    figure("track_bw_mhz", 1e-6 / (2.0 * pi * track.code_time), 4);
    figure("track_code_us", track.code_time * 1e6, 3);
    figure("track_trim_us", track.trim_time * 1e6, 3);
    return status;
}

// ------------------------------------------------------------------------
// step
// ------------------------------------------------------------------------
int run_step(const Params& params, const Options& options)
{
    const int band = static_cast<int>(options.integer("--band", 0, band_count - 1));
    const int code = static_cast<int>(options.integer("--code", 0, code_count - 1));
    const double step = options.number("--step-ps") * 1e-12;
    const int cycles = static_cast<int>(options.integer("--cycles", 1, 100000));
    const double fref = options.has("--fref-hz") ? options.number("--fref-hz") : params.fref_hz;

    const std::vector<double> error = phase_step(params, band, code, fref, step, cycles);
    std::printf("# model, %s, band %d code %d, fref %.6f MHz, step %.3f ps on cycle 0\n",
                params.file.c_str(), band, code, fref * 1e-6, step * 1e12);
    std::printf("# cycle error_ps\n");
    for (std::size_t i = 0; i < error.size(); ++i)
        std::printf("%zu %.5f\n", i, error[i] * 1e12);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 3)
            throw UsageError{"missing arguments"};
        const std::string command = argv[2];
        if (command == "cold") {
            const Options options(argc, argv, 3, {"--fref-hz", "--state", "--seed", "--trace"});
            return run_cold(read_params(argv[1]), options);
        }
        if (command == "figures") {
            const Options options(argc, argv, 3, {});
            return run_figures(read_params(argv[1]));
        }
        if (command == "step") {
            const Options options(argc, argv, 3,
                                  {"--band", "--code", "--step-ps", "--cycles", "--fref-hz"});
            return run_step(read_params(argv[1]), options);
        }
        throw UsageError{"unknown command " + command};
    } catch (const UsageError& error) {
        std::fflush(stdout);
        std::cerr << "ilcm_model: " << error.message << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::cerr << "ilcm_model: " << error.what() << "\n";
        return 1;
    }
}
