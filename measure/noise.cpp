// ------------------------------------------------------------------------
// noise.cpp    phase and timing noise from .noise tables and kicks
// ------------------------------------------------------------------------
#include "noise.hpp"

#include "error.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace ilcm::measure {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool parse_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && std::isfinite(value);
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

std::vector<std::string> split_path(const std::string& path)
{
    std::vector<std::string> parts;
    std::stringstream stream(path);
    std::string part;
    while (std::getline(stream, part, '.'))
        parts.push_back(part);
    return parts;
}

// --- Generator names -----------------------------------------------------

// onoise.m.xosc.xmp.msky130_fd_pr__nfet_01v8.id gives
// xosc.xmp.msky130_fd_pr__nfet_01v8, and onoise_r.xcoil.rp_thermal gives
// xcoil.rp. A top-level instance keeps its own name (onoise_r1 is r1).
std::string device_of(const std::string& name)
{
    std::string path = name.substr(std::string("onoise").size() + 1);
    if (path.size() > 2 && std::isalpha(static_cast<unsigned char>(path[0])) && path[1] == '.')
        path = path.substr(2);

    for (const char* suffix : {"_thermal", "_1overf", "_shot", "_rs", "_id"}) {
        const std::string tail = suffix;
        if (path.size() > tail.size() && path.compare(path.size() - tail.size(), tail.size(), tail) == 0)
            return path.substr(0, path.size() - tail.size());
    }

    // MOS generators end in .id, .1overf, .rd and so on, after the model
    const std::size_t dot = path.rfind('.');
    const std::size_t model = path.find(".msky130");
    if (dot != std::string::npos && model != std::string::npos && dot > model)
        return path.substr(0, dot);
    return path;
}

bool is_flicker(const std::string& name)
{
    return name.size() >= 6 && name.compare(name.size() - 6, 6, "1overf") == 0;
}

std::string report_key(const std::string& device)
{
    const std::vector<std::string> parts = split_path(device);
    if (parts.size() < 2)
        return device;
    return parts[0] + "." + parts[1];
}

bool kind_matches(const NoiseGenerator& generator, NoiseKind kind)
{
    return kind == NoiseKind::all || (kind == NoiseKind::flicker) == generator.flicker;
}

// --- Interpolation -------------------------------------------------------

std::size_t interval_of(const NoiseTable& table, double frequency)
{
    const std::vector<double>& f = table.frequency;
    const double slack = 1e-9 * f.back();
    if (frequency < f.front() * (1.0 - 1e-9) || frequency > f.back() + slack)
        throw MeasureError(table.source + ": " + std::to_string(frequency)
                           + " Hz lies outside the table's " + std::to_string(f.front()) + " to "
                           + std::to_string(f.back()) + " Hz");
    std::size_t i = static_cast<std::size_t>(std::upper_bound(f.begin(), f.end(), frequency) - f.begin());
    if (i == 0)
        i = 1;
    if (i >= f.size())
        i = f.size() - 1;
    return i - 1;
}

double power_at(const NoiseTable& table, const NoiseGenerator& generator, double frequency)
{
    if (table.frequency.size() == 1)
        return generator.density.front() * generator.density.front();
    const std::size_t i = interval_of(table, frequency);
    const double f0 = table.frequency[i];
    const double f1 = table.frequency[i + 1];
    const double p0 = generator.density[i] * generator.density[i];
    const double p1 = generator.density[i + 1] * generator.density[i + 1];
    const double x = std::log(frequency / f0) / std::log(f1 / f0);
    if (p0 <= 0.0 || p1 <= 0.0)
        return p0 + (p1 - p0) * x;
    return p0 * std::exp(x * std::log(p1 / p0));
}

// Integral of p0 (f/f0)^k from f0 to f1.
double power_law_area(double f0, double p0, double f1, double p1)
{
    if (p0 <= 0.0 || p1 <= 0.0)
        return 0.5 * (p0 + p1) * (f1 - f0);
    const double k = std::log(p1 / p0) / std::log(f1 / f0);
    if (std::abs(k + 1.0) < 1e-9)
        return p0 * f0 * std::log(f1 / f0);
    return p0 * f0 / (k + 1.0) * (std::pow(f1 / f0, k + 1.0) - 1.0);
}

// --- Least squares -------------------------------------------------------

// Normal equations with columns scaled to unit norm, solved by Gaussian
// elimination with partial pivoting.
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows,
                                  const std::vector<double>& target, const char* what)
{
    const std::size_t n = rows.front().size();
    if (rows.size() < n)
        throw MeasureError(std::string(what) + ": " + std::to_string(rows.size())
                           + " equations for " + std::to_string(n) + " unknowns");

    std::vector<double> scale(n, 0.0);
    for (const auto& row : rows)
        for (std::size_t j = 0; j < n; ++j)
            scale[j] += row[j] * row[j];
    for (std::size_t j = 0; j < n; ++j) {
        if (!(scale[j] > 0.0))
            throw MeasureError(std::string(what) + ": unknown " + std::to_string(j)
                               + " has no equation");
        scale[j] = 1.0 / std::sqrt(scale[j]);
    }

    std::vector<std::vector<double>> normal(n, std::vector<double>(n + 1, 0.0));
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (std::size_t i = 0; i < n; ++i) {
            const double a = rows[r][i] * scale[i];
            if (a == 0.0)
                continue;
            for (std::size_t j = 0; j < n; ++j)
                normal[i][j] += a * rows[r][j] * scale[j];
            normal[i][n] += a * target[r];
        }

    for (std::size_t c = 0; c < n; ++c) {
        std::size_t pivot = c;
        for (std::size_t r = c + 1; r < n; ++r)
            if (std::abs(normal[r][c]) > std::abs(normal[pivot][c]))
                pivot = r;
        if (!(std::abs(normal[pivot][c]) > 1e-12))
            throw MeasureError(std::string(what) + ": the fit is singular");
        std::swap(normal[c], normal[pivot]);
        for (std::size_t r = 0; r < n; ++r) {
            if (r == c)
                continue;
            const double factor = normal[r][c] / normal[c][c];
            for (std::size_t j = c; j <= n; ++j)
                normal[r][j] -= factor * normal[c][j];
        }
    }

    std::vector<double> solution(n);
    for (std::size_t i = 0; i < n; ++i)
        solution[i] = normal[i][n] / normal[i][i] * scale[i];
    return solution;
}

double wrap_turn(double theta)
{
    theta = std::fmod(theta, 2.0 * pi);
    return theta < 0.0 ? theta + 2.0 * pi : theta;
}

}  // namespace

// ------------------------------------------------------------------------
// Noise tables
// ------------------------------------------------------------------------

NoiseTable load_noise_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");

    std::string line;
    std::size_t line_number = 0;
    std::vector<std::string> names;
    while (names.empty() && std::getline(file, line)) {
        ++line_number;
        names = split(line);
    }
    if (names.empty())
        throw MeasureError(path + ": file is empty");
    if (lower(names.front()) != "frequency")
        throw MeasureError(path + ":" + std::to_string(line_number) + ": first column is '"
                           + names.front() + "', expected 'frequency' (wrdata of a noise1 plot)");

    std::vector<std::vector<double>> columns(names.size());
    while (std::getline(file, line)) {
        ++line_number;
        const std::vector<std::string> tokens = split(line);
        if (tokens.empty())
            continue;
        const std::string where = path + ":" + std::to_string(line_number) + ": ";
        if (tokens.size() != names.size())
            throw MeasureError(where + std::to_string(tokens.size()) + " values, the header names "
                               + std::to_string(names.size()) + " columns");
        for (std::size_t c = 0; c < tokens.size(); ++c) {
            double value = 0.0;
            if (!parse_number(tokens[c], value) || value < 0.0)
                throw MeasureError(where + "'" + tokens[c] + "' in column '" + names[c]
                                   + "' is not a density");
            columns[c].push_back(value);
        }
    }
    if (columns.front().empty())
        throw MeasureError(path + ": header only, no frequencies");

    NoiseTable table;
    table.source = path;
    table.frequency = columns.front();
    for (std::size_t i = 1; i < table.frequency.size(); ++i)
        if (!(table.frequency[i] > table.frequency[i - 1]))
            throw MeasureError(path + ": frequency does not increase at row " + std::to_string(i + 1));
    if (!(table.frequency.front() > 0.0))
        throw MeasureError(path + ": frequencies must be positive");

    // a name that another extends by . or _ is that device's total
    std::set<std::string> all(names.begin(), names.end());
    for (std::size_t c = 1; c < names.size(); ++c) {
        const std::string name = lower(names[c]);
        if (name.rfind("onoise", 0) != 0 || name == "onoise_spectrum")
            continue;
        bool total = false;
        for (auto other = all.upper_bound(names[c]); other != all.end(); ++other) {
            if (other->compare(0, names[c].size(), names[c]) != 0)
                break;
            const char next = (*other)[names[c].size()];
            if (next == '.' || next == '_')
                total = true;
        }
        if (total)
            continue;
        table.generators.push_back({name, device_of(name), is_flicker(name), columns[c]});
    }
    if (table.generators.empty())
        throw MeasureError(path + ": no noise generator columns (write the noise1 plot)");
    return table;
}

bool device_matches(const std::string& device, const std::vector<std::string>& prefixes)
{
    if (prefixes.empty())
        return true;
    for (const std::string& prefix : prefixes) {
        const std::string key = lower(prefix);
        if (device.compare(0, key.size(), key) == 0
            && (device.size() == key.size() || device[key.size()] == '.'))
            return true;
    }
    return false;
}

double power_density(const NoiseTable& table, double frequency, NoiseKind kind,
                     const std::vector<std::string>& prefixes)
{
    double sum = 0.0;
    for (const NoiseGenerator& generator : table.generators)
        if (kind_matches(generator, kind) && device_matches(generator.device, prefixes))
            sum += power_at(table, generator, frequency);
    return sum;
}

std::map<std::string, double> power_by_device(const NoiseTable& table, double frequency,
                                              NoiseKind kind,
                                              const std::vector<std::string>& prefixes)
{
    std::map<std::string, double> power;
    for (const NoiseGenerator& generator : table.generators)
        if (kind_matches(generator, kind) && device_matches(generator.device, prefixes))
            power[report_key(generator.device)] += power_at(table, generator, frequency);
    return power;
}

double integrated_power(const NoiseTable& table, double low, double high, NoiseKind kind,
                        const std::vector<std::string>& prefixes)
{
    if (!(high > low))
        throw MeasureError(table.source + ": the band's upper end must lie above its lower end");
    std::vector<double> points{low};
    for (double f : table.frequency)
        if (f > low && f < high)
            points.push_back(f);
    points.push_back(high);

    double area = 0.0;
    for (std::size_t i = 0; i + 1 < points.size(); ++i)
        area += power_law_area(points[i], power_density(table, points[i], kind, prefixes),
                               points[i + 1], power_density(table, points[i + 1], kind, prefixes));
    return area;
}

// ------------------------------------------------------------------------
// Impulse sensitivity
// ------------------------------------------------------------------------

std::vector<KickPhase> kick_phases(const std::vector<double>& rising,
                                   const std::vector<double>& falling,
                                   const std::vector<double>& kick_times,
                                   const KickSettings& settings, double& period,
                                   double& residual)
{
    if (rising.size() < 8 || falling.size() < 8)
        throw MeasureError("isf: needs at least 8 rising and 8 falling crossings");
    if (kick_times.empty())
        throw MeasureError("isf: no kicks");
    for (std::size_t k = 1; k < kick_times.size(); ++k)
        if (!(kick_times[k] > kick_times[k - 1] + settings.settle + settings.width))
            throw MeasureError("isf: kick " + std::to_string(k) + " comes before the one ahead of it has settled");

    // crossings in order, alternating
    struct Crossing {
        double time;
        bool   falling;
    };
    std::vector<Crossing> all;
    for (double t : rising)
        all.push_back({t, false});
    for (double t : falling)
        all.push_back({t, true});
    std::sort(all.begin(), all.end(), [](const Crossing& a, const Crossing& b) { return a.time < b.time; });
    for (std::size_t i = 1; i < all.size(); ++i)
        if (all[i].falling == all[i - 1].falling)
            throw MeasureError("isf: two " + std::string(all[i].falling ? "falling" : "rising")
                               + " crossings in a row near " + std::to_string(all[i].time) + " s");
    if (kick_times.front() < all.front().time + 2e-9 || kick_times.back() + settings.settle > all.back().time - 2e-9)
        throw MeasureError("isf: the crossings do not cover every kick with 2 ns to spare");

    const double estimate = 2.0 * (all.back().time - all.front().time) / static_cast<double>(all.size() - 1);
    const double start = all.front().time;
    const double span = static_cast<double>(all.size() - 1);

    // unknowns: offset, half period, drift T2..Tn, falling offset, kick steps
    const int order = std::max(settings.drift_order, 1);
    const std::size_t drift_terms = static_cast<std::size_t>(order - 1);
    const std::size_t first_kick = 3 + drift_terms;
    const std::size_t unknowns = first_kick + kick_times.size();

    std::vector<std::vector<double>> rows;
    std::vector<double> target;
    std::vector<std::size_t> kept_index;
    std::vector<std::size_t> after_counts(kick_times.size(), 0);
    for (std::size_t i = 0; i < all.size(); ++i) {
        const double t = all[i].time;
        bool excluded = false;
        for (double kick : kick_times)
            if (t > kick - settings.width && t < kick + settings.settle)
                excluded = true;
        if (excluded)
            continue;

        std::vector<double> row(unknowns, 0.0);
        const double x = 2.0 * static_cast<double>(i) / span - 1.0;
        row[0] = 1.0;
        row[1] = static_cast<double>(i);
        double previous = 1.0;
        double current = x;
        for (std::size_t p = 0; p < drift_terms; ++p) {
            const double next = 2.0 * x * current - previous;
            previous = current;
            current = next;
            row[2 + p] = current;
        }
        row[2 + drift_terms] = all[i].falling ? 1.0 : 0.0;
        for (std::size_t k = 0; k < kick_times.size(); ++k)
            if (t >= kick_times[k] + settings.settle) {
                row[first_kick + k] = 1.0;
                if (k + 1 == kick_times.size() || t < kick_times[k + 1])
                    ++after_counts[k];
            }
        rows.push_back(row);
        target.push_back((t - start) / estimate);
        kept_index.push_back(i);
    }
    for (std::size_t k = 0; k < kick_times.size(); ++k)
        if (after_counts[k] < 4)
            throw MeasureError("isf: kick " + std::to_string(k) + " has " + std::to_string(after_counts[k])
                               + " crossings after its settle, needs 4");

    const std::vector<double> fit = least_squares(rows, target, "isf");
    period = 2.0 * fit[1] * estimate;

    double squares = 0.0;
    for (std::size_t r = 0; r < rows.size(); ++r) {
        double model = 0.0;
        for (std::size_t j = 0; j < unknowns; ++j)
            model += rows[r][j] * fit[j];
        squares += (target[r] - model) * (target[r] - model);
    }
    residual = std::sqrt(squares / static_cast<double>(rows.size())) * estimate;

    // a kick that advances the core makes later crossings earlier
    std::vector<KickPhase> kicks;
    for (std::size_t k = 0; k < kick_times.size(); ++k) {
        double last_rising = -1.0;
        for (const Crossing& crossing : all)
            if (!crossing.falling && crossing.time < kick_times[k] - settings.width)
                last_rising = crossing.time;
        if (last_rising < 0.0)
            throw MeasureError("isf: no rising crossing before kick " + std::to_string(k));
        const double theta = wrap_turn(2.0 * pi * (kick_times[k] - last_rising) / period);
        const double shift = fit[first_kick + k] * estimate;
        kicks.push_back({kick_times[k], theta, -2.0 * pi * shift / period});
    }
    return kicks;
}

double Fourier::operator()(double theta) const
{
    double value = mean;
    for (std::size_t h = 0; h < cosine.size(); ++h)
        value += cosine[h] * std::cos((h + 1) * theta) + sine[h] * std::sin((h + 1) * theta);
    return value;
}

Fourier fit_fourier(const std::vector<double>& theta, const std::vector<double>& value,
                    int harmonics)
{
    if (theta.size() != value.size())
        throw MeasureError("fourier: " + std::to_string(theta.size()) + " phases for "
                           + std::to_string(value.size()) + " values");
    const std::size_t terms = 1 + 2 * static_cast<std::size_t>(harmonics);
    if (theta.size() < terms + 2)
        throw MeasureError("fourier: " + std::to_string(theta.size()) + " points for "
                           + std::to_string(harmonics) + " harmonics");

    std::vector<std::vector<double>> rows;
    for (double t : theta) {
        std::vector<double> row{1.0};
        for (int h = 1; h <= harmonics; ++h) {
            row.push_back(std::cos(h * t));
            row.push_back(std::sin(h * t));
        }
        rows.push_back(row);
    }
    const std::vector<double> fit = least_squares(rows, value, "fourier");

    Fourier result;
    result.mean = fit[0];
    for (int h = 0; h < harmonics; ++h) {
        result.cosine.push_back(fit[1 + 2 * h]);
        result.sine.push_back(fit[2 + 2 * h]);
    }
    double squares = 0.0;
    for (std::size_t i = 0; i < theta.size(); ++i)
        squares += std::pow(value[i] - result(theta[i]), 2);
    result.rms = std::sqrt(squares / static_cast<double>(theta.size()));
    return result;
}

// ------------------------------------------------------------------------
// Core phase noise
// ------------------------------------------------------------------------

PhaseNoiseResult core_phase_noise(const Fourier& isf, const std::vector<TankPoint>& tank,
                                  const std::vector<SlowGroup>& groups, double carrier,
                                  const std::vector<double>& offsets)
{
    if (tank.size() < 4)
        throw MeasureError("phase noise: needs at least 4 tank points, found " + std::to_string(tank.size()));
    if (offsets.empty())
        throw MeasureError("phase noise: no offsets");
    if (!(carrier > 0.0))
        throw MeasureError("phase noise: the carrier must be positive");

    std::vector<std::string> grouped;
    for (const SlowGroup& group : groups) {
        if (group.tables.empty())
            throw MeasureError("phase noise: group " + group.name + " has no table");
        if (group.devices.empty())
            throw MeasureError("phase noise: group " + group.name + " names no device");
        grouped.insert(grouped.end(), group.devices.begin(), group.devices.end());
    }

    const double points = static_cast<double>(tank.size());
    PhaseNoiseResult result;
    std::vector<double> frequency_grid;

    // i(outp) - i(outn) is twice the differential current
    auto tank_white = [&](std::map<std::string, double>* sources) {
        double sum = 0.0;
        for (const TankPoint& point : tank) {
            const double h = isf(point.theta);
            for (const auto& [device, power] : power_by_device(point.table, carrier, NoiseKind::white)) {
                const double share = h * h * power / 4.0 / points;
                sum += share;
                if (sources)
                    (*sources)["tank " + device] += share;
            }
        }
        return sum;
    };

    auto tank_flicker = [&](double offset, std::map<std::string, double>* sources) {
        std::map<std::string, double> coherent;
        for (const TankPoint& point : tank) {
            const double h = isf(point.theta);
            for (const NoiseGenerator& generator : point.table.generators) {
                if (!generator.flicker || (!grouped.empty() && device_matches(generator.device, grouped)))
                    continue;
                const double power = power_at(point.table, generator, offset);
                coherent[generator.name] += h * std::sqrt(power / 4.0) / points;
            }
        }
        double sum = 0.0;
        for (const auto& [name, c0] : coherent) {
            sum += c0 * c0;
            if (sources)
                (*sources)["tank " + report_key(device_of(name))] += c0 * c0;
        }
        return sum;
    };

    auto group_part = [&](double offset, NoiseKind kind, std::map<std::string, double>* sources) {
        double sum = 0.0;
        for (const SlowGroup& group : groups) {
            for (const NoiseTable& table : group.tables)
                for (const auto& [device, power] : power_by_device(table, offset, kind, group.devices)) {
                    const double share = group.sensitivity * group.sensitivity * power
                                         * std::pow(2.0 * pi, 2)
                                         / static_cast<double>(group.tables.size());
                    sum += share;
                    if (sources)
                        (*sources)[group.name + " " + device] += share;
                }
        }
        return sum;
    };

    // Phase rate densities (rad^2/s) become L = S / (2 (2 pi f)^2).
    auto ssb = [](double rate, double offset) { return rate / (2.0 * std::pow(2.0 * pi * offset, 2)); };

    const double white_tank = tank_white(&result.white_sources);
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        const double offset = offsets[k];
        std::map<std::string, double>* white_sources = k == 0 ? &result.white_sources : nullptr;
        std::map<std::string, double>* flicker_sources = k == 0 ? &result.flicker_sources : nullptr;
        const double white = white_tank + group_part(offset, NoiseKind::white, white_sources);
        const double flicker = tank_flicker(offset, flicker_sources)
                               + group_part(offset, NoiseKind::flicker, flicker_sources);
        result.points.push_back({offset, ssb(white, offset), ssb(flicker, offset)});
    }

    // corner from the ratio on the tank tables' offsets below the carrier
    for (double f : tank.front().table.frequency)
        if (f < carrier / 10.0)
            frequency_grid.push_back(f);
    if (frequency_grid.size() < 2)
        throw MeasureError("phase noise: the tank tables hold fewer than two offsets below the carrier");
    std::vector<double> ratio;
    for (double f : frequency_grid) {
        const double white = white_tank + group_part(f, NoiseKind::white, nullptr);
        const double flicker = tank_flicker(f, nullptr) + group_part(f, NoiseKind::flicker, nullptr);
        if (!(white > 0.0))
            throw MeasureError("phase noise: no white noise at " + std::to_string(f) + " Hz");
        ratio.push_back(flicker / white);
    }
    result.corner = -1.0;
    for (std::size_t i = 0; i + 1 < ratio.size(); ++i)
        if (ratio[i] >= 1.0 && ratio[i + 1] < 1.0) {
            const double x = std::log(ratio[i]) / std::log(ratio[i] / ratio[i + 1]);
            result.corner = frequency_grid[i] * std::pow(frequency_grid[i + 1] / frequency_grid[i], x);
        }
    if (result.corner < 0.0) {
        // outside the grid the flicker part is taken as 1/f against the white
        const std::size_t end = ratio.front() < 1.0 ? 0 : ratio.size() - 1;
        result.corner = frequency_grid[end] * ratio[end];
    }
    return result;
}

// ------------------------------------------------------------------------
// Edge timing noise
// ------------------------------------------------------------------------

EdgeNoiseResult edge_noise(const std::vector<EdgeStage>& stages,
                           const std::vector<EdgeBias>& biases, double vdd)
{
    if (stages.empty())
        throw MeasureError("edge noise: no stages");
    if (!(vdd > 0.0))
        throw MeasureError("edge noise: vdd must be positive");

    EdgeNoiseResult result;
    std::map<std::string, double> power;
    bool rise = false;
    bool fall = false;
    for (const EdgeStage& stage : stages) {
        if (!(stage.slew > 0.0) || !(stage.current > 0.0))
            throw MeasureError("edge noise: stage " + stage.name + " needs a positive slew and current");
        const double density = power_density(stage.table, stage.frequency, NoiseKind::white, stage.devices);
        if (!(density > 0.0))
            throw MeasureError("edge noise: stage " + stage.name + " has no white noise from "
                               + std::to_string(stage.devices.size()) + " devices in " + stage.table.source);
        const double variance = density * vdd / (4.0 * stage.slew * stage.current * stage.current);
        const double weight = stage.role == EdgeRole::common ? 1.0 : 0.25;
        rise = rise || stage.role == EdgeRole::rise;
        fall = fall || stage.role == EdgeRole::fall;
        result.stages[stage.name] = std::sqrt(variance);
        power[stage.name] += weight * variance;
    }
    if (!rise || !fall)
        throw MeasureError("edge noise: needs stages of both the rising and the falling edge");

    for (const EdgeBias& bias : biases) {
        const double variance = bias.sensitivity * bias.sensitivity
                                * integrated_power(bias.table, bias.low, bias.high, NoiseKind::white, bias.devices);
        result.stages[bias.name] = std::sqrt(variance);
        power[bias.name] += variance;
    }

    double total = 0.0;
    for (const auto& [name, value] : power)
        total += value;
    result.centre = std::sqrt(total);
    for (const auto& [name, value] : power)
        result.shares[name] = value / total;
    return result;
}

}  // namespace ilcm::measure
