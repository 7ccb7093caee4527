// ------------------------------------------------------------------------
// inject.cpp    injection phase transfer from sparse pulses
// ------------------------------------------------------------------------
#include "inject.hpp"

#include "am.hpp"
#include "crossings.hpp"
#include "error.hpp"
#include "phase.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

namespace ilcm::measure {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int multiple = 16;
constexpr int min_fit_crossings = 4;

struct Line {
    double origin;   // time of index 0
    double step;     // half period
};

std::string ns(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", seconds * 1e9);
    return text;
}

std::vector<double> between(const std::vector<double>& times, double from, double to)
{
    std::vector<double> result;
    for (double t : times)
        if (t >= from && t <= to)
            result.push_back(t);
    return result;
}

// Least-squares t = origin + step * index over consecutive crossings.
Line fit_line(const std::vector<double>& times, double centre, const char* side)
{
    const std::size_t n = times.size();
    if (n < min_fit_crossings)
        throw MeasureError("inject: the pulse at " + ns(centre) + " has " + std::to_string(n)
                           + " tank crossings in its fit window " + side + ", expected "
                           + std::to_string(min_fit_crossings));
    const double mean_index = 0.5 * static_cast<double>(n - 1);
    double mean_time = 0.0;
    for (double t : times)
        mean_time += t;
    mean_time /= static_cast<double>(n);

    double sxy = 0.0;
    double sxx = 0.0;
    for (std::size_t m = 0; m < n; ++m) {
        const double x = static_cast<double>(m) - mean_index;
        sxy += x * (times[m] - mean_time);
        sxx += x * x;
    }
    const double step = sxy / sxx;
    return {mean_time - step * mean_index, step};
}

// Half-cycle peaks of |tank| between consecutive crossings inside [from, to].
std::vector<double> half_cycle_peaks(const std::vector<double>& time,
                                     const std::vector<double>& magnitude,
                                     const std::vector<double>& crossings, double from, double to)
{
    std::vector<double> peaks;
    for (std::size_t m = 0; m + 1 < crossings.size(); ++m)
        if (crossings[m] >= from && crossings[m + 1] <= to)
            peaks.push_back(largest_between(time, magnitude, crossings[m], crossings[m + 1]).value);
    return peaks;
}

double solve_3x3(double m[3][4], int column)
{
    // Gaussian elimination with partial pivoting, then back substitution.
    for (int p = 0; p < 3; ++p) {
        int best = p;
        for (int r = p + 1; r < 3; ++r)
            if (std::abs(m[r][p]) > std::abs(m[best][p]))
                best = r;
        for (int c = 0; c < 4; ++c)
            std::swap(m[p][c], m[best][c]);
        if (std::abs(m[p][p]) < 1e-300)
            throw MeasureError("inject: the fit is singular, the phases are too few or alike");
        for (int r = p + 1; r < 3; ++r) {
            const double factor = m[r][p] / m[p][p];
            for (int c = p; c < 4; ++c)
                m[r][c] -= factor * m[p][c];
        }
    }
    double x[3];
    for (int r = 2; r >= 0; --r) {
        x[r] = m[r][3];
        for (int c = r + 1; c < 3; ++c)
            x[r] -= m[r][c] * x[c];
        x[r] /= m[r][r];
    }
    return x[column];
}

double evaluate(const Transfer& transfer, double theta)
{
    return transfer.c + transfer.amplitude * std::sin(2.0 * (theta - transfer.theta0));
}

// Largest arc of (-pi/2, pi/2] that holds no phase.
double largest_gap(std::vector<double> theta)
{
    std::sort(theta.begin(), theta.end());
    double gap = theta.front() + pi - theta.back();
    for (std::size_t i = 1; i < theta.size(); ++i)
        gap = std::max(gap, theta[i] - theta[i - 1]);
    return gap;
}

}  // namespace

// --- Kicks --------------------------------------------------------------

std::vector<Kick> injection_kicks(const std::vector<double>& time,
                                  const std::vector<double>& tank,
                                  const std::vector<double>& pulse_rising,
                                  const std::vector<double>& pulse_falling, double from,
                                  const InjectSettings& settings, double& frequency)
{
    if (!(settings.before > 0.0) || !(settings.skip > 0.0) || !(settings.after > 0.0))
        throw MeasureError("inject: fit windows must be positive");

    const double start = time.front();
    const double stop = time.back();
    std::vector<double> crossing = crossings(time, tank, 0.0, Edge::rising, start, stop);
    const std::vector<double> falling = crossings(time, tank, 0.0, Edge::falling, start, stop);
    crossing.insert(crossing.end(), falling.begin(), falling.end());
    std::sort(crossing.begin(), crossing.end());

    std::vector<double> magnitude(tank.size());
    for (std::size_t i = 0; i < tank.size(); ++i)
        magnitude[i] = std::abs(tank[i]);

    // Each rising crossing of INJ pairs with the falling crossing after it.
    std::vector<double> rise;
    std::vector<double> fall;
    std::size_t f = 0;
    for (double r : pulse_rising) {
        while (f < pulse_falling.size() && pulse_falling[f] <= r)
            ++f;
        if (f == pulse_falling.size())
            break;
        rise.push_back(r);
        fall.push_back(pulse_falling[f]);
    }

    std::vector<Kick> kicks;
    double half_periods = 0.0;
    const double none = std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < rise.size(); ++i) {
        const double centre = 0.5 * (rise[i] + fall[i]);
        if (centre < from)
            continue;

        // --- Fits before and after --------------------------------------

        const double previous = i > 0 ? fall[i - 1] + settings.skip : -none;
        const double next = i + 1 < rise.size() ? rise[i + 1] : none;
        const Line early = fit_line(
            between(crossing, std::max(rise[i] - settings.before, previous), rise[i]), centre,
            "before it");
        const Line late = fit_line(
            between(crossing, fall[i] + settings.skip,
                    std::min(fall[i] + settings.skip + settings.after, next)),
            centre, "after it");

        // Index of the centre on each fit, in half periods. Their
        // difference is known only modulo one half period, so it is
        // wrapped, which holds for kicks under pi/2.
        const double index_before = (centre - early.origin) / early.step;
        const double index_after = (centre - late.origin) / late.step;

        Kick kick;
        kick.centre = centre;
        kick.dphi = wrap(pi * (index_after - index_before), pi);
        kick.theta = wrap(-pi * index_before, pi);

        // --- Amplitude dip ----------------------------------------------

        const std::vector<double> ahead
            = half_cycle_peaks(time, magnitude, crossing, rise[i] - settings.before, rise[i]);
        const std::vector<double> recovery
            = half_cycle_peaks(time, magnitude, crossing, centre, centre + settings.skip);
        if (ahead.empty() || recovery.empty())
            throw MeasureError("inject: the pulse at " + ns(centre)
                               + " has no whole half cycle before it or in its recovery");
        kick.dip = 1.0 - *std::min_element(recovery.begin(), recovery.end()) / ahead.back();

        kicks.push_back(kick);
        half_periods += early.step;
    }

    if (kicks.empty())
        throw MeasureError("inject: no INJ pulse after " + ns(from));
    frequency = static_cast<double>(kicks.size()) / (2.0 * half_periods);
    return kicks;
}

// --- Fit ----------------------------------------------------------------

Transfer fit_transfer(const std::vector<double>& theta, const std::vector<double>& value)
{
    double normal[3][4] = {};
    for (std::size_t i = 0; i < theta.size(); ++i) {
        const double basis[3] = {1.0, std::sin(2.0 * theta[i]), std::cos(2.0 * theta[i])};
        for (int r = 0; r < 3; ++r) {
            for (int c = 0; c < 3; ++c)
                normal[r][c] += basis[r] * basis[c];
            normal[r][3] += basis[r] * value[i];
        }
    }

    double copy[3][4];
    double coefficient[3];
    for (int column = 0; column < 3; ++column) {
        std::copy(&normal[0][0], &normal[0][0] + 12, &copy[0][0]);
        coefficient[column] = solve_3x3(copy, column);
    }

    // a sin 2theta + b cos 2theta = A sin 2(theta - theta0)
    Transfer transfer;
    transfer.c = coefficient[0];
    transfer.amplitude = std::hypot(coefficient[1], coefficient[2]);
    transfer.theta0 = 0.5 * std::atan2(-coefficient[2], coefficient[1]);

    double square = 0.0;
    for (std::size_t i = 0; i < theta.size(); ++i) {
        const double residual = value[i] - evaluate(transfer, theta[i]);
        square += residual * residual;
    }
    transfer.rms = std::sqrt(square / static_cast<double>(theta.size()));
    return transfer;
}

// --- Transfer -----------------------------------------------------------

InjectResult injection_transfer(std::vector<Kick> kicks, double frequency,
                                const InjectSettings& settings)
{
    if (static_cast<int>(kicks.size()) < settings.min_pulses)
        throw MeasureError("inject: " + std::to_string(kicks.size()) + " pulses, expected at least "
                           + std::to_string(settings.min_pulses));

    std::vector<double> theta;
    std::vector<double> dphi;
    std::vector<double> dip;
    for (const Kick& kick : kicks) {
        theta.push_back(kick.theta);
        dphi.push_back(kick.dphi);
        dip.push_back(kick.dip);
    }
    const double gap = largest_gap(theta);
    if (gap > 0.25 * pi)
        throw MeasureError("inject: the pulses cover " + std::to_string((1.0 - gap / pi) * 100.0)
                           + "% of the half period, expected at least 75%");

    InjectResult result;
    result.kicks = std::move(kicks);
    result.frequency = frequency;
    result.phase = fit_transfer(theta, dphi);
    result.dip = fit_transfer(theta, dip);

    const double c = result.phase.c;
    const double a = result.phase.amplitude;
    if (!(std::abs(c) < a))
        throw MeasureError("inject: c = " + std::to_string(c) + " rad and A = "
                           + std::to_string(a) + " rad, so |c| >= A and the transfer has "
                           + "no stable point");

    // --- Lock point ------------------------------------------------------

    const double offset = 0.5 * std::asin(c / a);
    result.beta = 2.0 * a * std::cos(2.0 * offset);
    result.theta_lock = wrap(result.phase.theta0 - offset, pi);
    result.steepest = wrap(result.theta_lock + offset, pi);
    result.range_low = (a + c) / (2.0 * pi * multiple);
    result.range_high = (a - c) / (2.0 * pi * multiple);
    result.dip_at_lock = evaluate(result.dip, result.theta_lock);
    return result;
}

}  // namespace ilcm::measure
