// ------------------------------------------------------------------------
// params.cpp    reader of the corner parameter file
// ------------------------------------------------------------------------
#include "params.hpp"

#include "error.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace ilcm::model {

// ------------------------------------------------------------------------
// Tuning table
// ------------------------------------------------------------------------
void TuneTable::add(int band, int code, double frequency, int line)
{
    Band& entry = bands_.at(band);
    const auto at = std::lower_bound(entry.codes.begin(), entry.codes.end(), code);
    const auto index = at - entry.codes.begin();
    if (at != entry.codes.end() && *at == code)
        throw ModelError(std::to_string(line) + ": tune: band "
                         + std::to_string(band) + " code " + std::to_string(code)
                         + " repeats line " + std::to_string(entry.lines[index]));
    entry.codes.insert(at, code);
    entry.frequencies.insert(entry.frequencies.begin() + index, frequency);
    entry.lines.insert(entry.lines.begin() + index, line);
}

void TuneTable::validate(const std::string& file) const
{
    for (int band = 0; band < band_count; ++band) {
        const Band& entry = bands_[band];
        const std::string where = file + ": tune: band " + std::to_string(band);
        if (entry.codes.empty())
            throw ModelError(where + " has no points");
        if (entry.codes.front() != 0 || entry.codes.back() != code_count - 1)
            throw ModelError(where + " must reach codes 0 and 63, line "
                             + std::to_string(entry.lines.front()));
        for (std::size_t i = 1; i < entry.codes.size(); ++i)
            if (!(entry.frequencies[i] < entry.frequencies[i - 1]))
                throw ModelError(file + ":" + std::to_string(entry.lines[i]) + ": tune: band "
                                 + std::to_string(band) + " is not monotonic in code at code "
                                 + std::to_string(entry.codes[i]));
    }
}

std::size_t TuneTable::segment(int band, double code) const
{
    const Band& entry = bands_.at(band);
    if (entry.codes.size() < 2)
        throw ModelError("tune: band " + std::to_string(band) + " is not measured");
    const auto upper = std::upper_bound(entry.codes.begin(), entry.codes.end(), code);
    std::size_t index = static_cast<std::size_t>(upper - entry.codes.begin());
    index = std::clamp<std::size_t>(index, 1, entry.codes.size() - 1);
    return index - 1;
}

double TuneTable::frequency(int band, double code) const
{
    const Band& entry = bands_.at(band);
    const std::size_t i = segment(band, code);
    const double fraction = (code - entry.codes[i]) / (entry.codes[i + 1] - entry.codes[i]);
    return entry.frequencies[i] + fraction * (entry.frequencies[i + 1] - entry.frequencies[i]);
}

double TuneTable::slope(int band, double code) const
{
    const Band& entry = bands_.at(band);
    const std::size_t i = segment(band, code);
    return (entry.frequencies[i + 1] - entry.frequencies[i])
         / (entry.codes[i + 1] - entry.codes[i]);
}

double TuneTable::code_for(int band, double frequency) const
{
    const Band& entry = bands_.at(band);
    // frequencies fall with the code, so the search runs in descending order
    const auto upper = std::upper_bound(entry.frequencies.begin(), entry.frequencies.end(),
                                        frequency, std::greater<double>());
    std::size_t i = static_cast<std::size_t>(upper - entry.frequencies.begin());
    i = std::clamp<std::size_t>(i, 1, entry.frequencies.size() - 1) - 1;
    const double fraction = (frequency - entry.frequencies[i])
                          / (entry.frequencies[i + 1] - entry.frequencies[i]);
    return entry.codes[i] + fraction * (entry.codes[i + 1] - entry.codes[i]);
}

double TuneTable::highest() const
{
    double top = 0.0;
    for (const Band& entry : bands_)
        for (double f : entry.frequencies)
            top = std::max(top, f);
    return top;
}

// ------------------------------------------------------------------------
// Line parsing
// ------------------------------------------------------------------------
namespace {

struct Line {
    std::string file;
    int number;
    std::string key;
    std::vector<std::string> values;

    std::string where() const
    {
        return file + ":" + std::to_string(number) + ": " + key;
    }

    void expect(std::size_t count) const
    {
        if (values.size() != count)
            throw ModelError(where() + ": expected " + std::to_string(count) + " value"
                             + (count == 1 ? "" : "s") + ", found "
                             + std::to_string(values.size()));
    }

    double number_at(std::size_t index) const
    {
        const std::string& text = values.at(index);
        errno = 0;
        char* end = nullptr;
        const double value = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw ModelError(where() + ": '" + text + "' is not a number");
        return value;
    }

    int integer_at(std::size_t index, int low, int high) const
    {
        const std::string& text = values.at(index);
        errno = 0;
        char* end = nullptr;
        const long value = std::strtol(text.c_str(), &end, 10);
        if (text.empty() || *end != '\0' || errno == ERANGE)
            throw ModelError(where() + ": '" + text + "' is not an integer");
        if (value < low || value > high)
            throw ModelError(where() + ": " + text + " is outside " + std::to_string(low)
                             + " to " + std::to_string(high));
        return static_cast<int>(value);
    }
};

std::vector<Line> split_lines(const std::string& text, const std::string& name)
{
    std::vector<Line> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        const auto hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        std::istringstream words(raw);
        Line line{name, number, {}, {}};
        if (!(words >> line.key))
            continue;
        std::string word;
        while (words >> word)
            line.values.push_back(word);
        lines.push_back(std::move(line));
    }
    return lines;
}

}  // namespace

// ------------------------------------------------------------------------
// Parameter file
// ------------------------------------------------------------------------
Params parse_params(const std::string& text, const std::string& name)
{
    Params params;
    params.file = name;
    Noise noise;

    const std::vector<Line> lines = split_lines(text, name);
    if (lines.empty())
        throw ModelError(name + ": no parameters (empty file)");

    // scalar keys, each with its reader
    using Reader = std::function<void(const Line&)>;
    auto scalar = [](double& target, double scale) {
        return Reader([&target, scale](const Line& line) {
            line.expect(1);
            target = line.number_at(0) * scale;
        });
    };
    const std::map<std::string, Reader> required = {
        {"corner",             [&](const Line& line) { line.expect(1); params.corner = line.values[0]; }},
        {"fref_hz",            scalar(params.fref_hz, 1.0)},
        {"dac_tau_ns",         scalar(params.dac_tau_s, 1e-9)},
        {"inj_code",           [&](const Line& line) { line.expect(1); params.inj_code = line.integer_at(0, 0, code_count - 1); }},
        {"inj_c_rad",          scalar(params.inj_c, 1.0)},
        {"inj_a_rad",          scalar(params.inj_a, 1.0)},
        {"inj_theta0_rad",     scalar(params.inj_theta0, 1.0)},
        {"inj_beta",           scalar(params.inj_beta, 1.0)},
        {"inj_range_low_pct",  scalar(params.inj_range_low_pct, 1.0)},
        {"inj_range_high_pct", scalar(params.inj_range_high_pct, 1.0)},
        {"inj_dip_pct",        scalar(params.inj_dip_pct, 1.0)},
        {"pd_offset_ps",       scalar(params.pd_offset_s, 1e-12)},
        {"trim_step_ps",       scalar(params.trim_step_s, 1e-12)},
        {"div_fmax_hz",        scalar(params.div_fmax_hz, 1.0)},
    };
    const std::map<std::string, Reader> noise_scalars = {
        {"noise_osc_corner_hz", scalar(noise.osc_corner_hz, 1.0)},
        {"noise_inj_fs",        scalar(noise.inj_s, 1e-15)},
        {"noise_dac_vrthz",     scalar(noise.dac_v_rthz, 1.0)},
        {"kvfb_hz_per_v",       scalar(noise.kvfb_hz_v, 1.0)},
        {"noise_buf_fs",        scalar(noise.buf_s, 1e-15)},
    };

    std::map<std::string, int> seen;
    int first_noise_line = 0;
    for (const Line& line : lines) {
        if (line.key == "tune") {
            line.expect(3);
            const int band = line.integer_at(0, 0, band_count - 1);
            const int code = line.integer_at(1, 0, code_count - 1);
            const double frequency = line.number_at(2);
            if (!(frequency > 0.0))
                throw ModelError(line.where() + ": frequency must be positive");
            try {
                params.tune.add(band, code, frequency, line.number);
            } catch (const ModelError& error) {
                throw ModelError(name + ":" + error.what());
            }
            continue;
        }
        if (line.key == "noise_osc_dbchz") {
            line.expect(2);
            const OscNoisePoint point{line.number_at(0), line.number_at(1)};
            if (!(point.offset_hz > 0.0))
                throw ModelError(line.where() + ": offset must be positive");
            noise.osc.push_back(point);
            first_noise_line = first_noise_line ? first_noise_line : line.number;
            continue;
        }

        const bool is_required = required.count(line.key) != 0;
        const bool is_noise = noise_scalars.count(line.key) != 0;
        if (!is_required && !is_noise)
            throw ModelError(line.where() + ": unknown key");
        if (seen.count(line.key))
            throw ModelError(line.where() + ": repeats line " + std::to_string(seen[line.key]));
        seen[line.key] = line.number;
        if (is_noise) {
            noise_scalars.at(line.key)(line);
            first_noise_line = first_noise_line ? first_noise_line : line.number;
        } else {
            required.at(line.key)(line);
        }
    }

    // presence
    for (const auto& [key, reader] : required)
        if (!seen.count(key))
            throw ModelError(name + ": missing required key " + key);
    params.tune.validate(name);

    if (first_noise_line) {
        const std::string where = name + ":" + std::to_string(first_noise_line) + ": noise";
        if (noise.osc.empty())
            throw ModelError(where + ": noise lines given without noise_osc_dbchz");
        for (const auto& [key, reader] : noise_scalars)
            if (!seen.count(key))
                throw ModelError(where + ": noise lines given without " + key);
        params.noise = noise;
    }

    // ranges and consistency
    auto check = [&](const std::string& key, bool condition, const std::string& rule) {
        if (!condition)
            throw ModelError(name + ":" + std::to_string(seen[key]) + ": " + key + ": " + rule);
    };
    check("fref_hz", params.fref_hz > 0.0, "must be positive");
    check("dac_tau_ns", params.dac_tau_s > 0.0, "must be positive");
    check("inj_a_rad", params.inj_a > 0.0, "must be positive");
    check("inj_c_rad", std::fabs(params.inj_c) < params.inj_a, "|c| must be below A to lock");
    check("trim_step_ps", params.trim_step_s > 0.0, "must be positive");
    check("div_fmax_hz", params.div_fmax_hz > 0.0, "must be positive");
    const double beta = 2.0 * params.inj_a * std::cos(std::asin(params.inj_c / params.inj_a));
    check("inj_beta", std::fabs(params.inj_beta - beta) <= 0.01 * beta,
          "disagrees with 2 A cos(asin(c / A)) = " + std::to_string(beta));
    if (params.noise) {
        check("noise_inj_fs", params.noise->inj_s >= 0.0, "must not be negative");
        check("noise_buf_fs", params.noise->buf_s >= 0.0, "must not be negative");
        check("noise_dac_vrthz", params.noise->dac_v_rthz >= 0.0, "must not be negative");
        check("noise_osc_corner_hz", params.noise->osc_corner_hz >= 0.0, "must not be negative");
    }
    return params;
}

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError(path + ": cannot open the parameter file");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw ModelError(path + ": read error");
    return parse_params(text.str(), path);
}

}  // namespace ilcm::model
