// ------------------------------------------------------------------------
// params.hpp    corner parameters read from the model bench's file
// ------------------------------------------------------------------------
#pragma once

#include <array>
#include <optional>
#include <string>
#include <vector>

namespace ilcm::model {

constexpr int band_count = 16;
constexpr int code_count = 64;

// Free-running frequency against code at each band. Codes are interpolated
// linearly between the measured points, bands never.
class TuneTable {
public:
    void add(int band, int code, double frequency, int line);

    // Throws, naming the line, for a band that is missing, that does not
    // reach both end codes or whose frequency does not fall as the code rises.
    void validate(const std::string& file) const;

    double frequency(int band, double code) const;
    double slope(int band, double code) const;
    double code_for(int band, double frequency) const;
    double highest() const;

    // measured codes of a band, the boundaries of its linear segments
    const std::vector<int>& codes(int band) const { return bands_.at(band).codes; }

private:
    struct Band {
        std::vector<int> codes;
        std::vector<double> frequencies;
        std::vector<int> lines;
    };
    std::array<Band, band_count> bands_;

    std::size_t segment(int band, double code) const;
};

struct OscNoisePoint {
    double offset_hz;
    double dbc_hz;
};

// Noise estimates, present as a whole or not at all
struct Noise {
    std::vector<OscNoisePoint> osc;
    double osc_corner_hz = 0.0;
    double inj_s         = 0.0;
    double dac_v_rthz    = 0.0;
    double kvfb_hz_v     = 0.0;
    double buf_s         = 0.0;
};

// Every time is held in seconds, every phase in output radians.
struct Params {
    std::string file;
    std::string corner;
    double fref_hz            = 0.0;
    TuneTable tune;
    double dac_tau_s          = 0.0;
    int    inj_code           = 0;
    double inj_c              = 0.0;
    double inj_a              = 0.0;
    double inj_theta0         = 0.0;
    double inj_beta           = 0.0;
    double inj_range_low_pct  = 0.0;
    double inj_range_high_pct = 0.0;
    double inj_dip_pct        = 0.0;
    double pd_offset_s        = 0.0;
    double trim_step_s        = 0.0;
    double div_fmax_hz        = 0.0;
    std::optional<Noise> noise;
};

Params read_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& name);

}  // namespace ilcm::model
