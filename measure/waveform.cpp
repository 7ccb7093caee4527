// ------------------------------------------------------------------------
// waveform.cpp    named columns of an ngspice wrdata table
// ------------------------------------------------------------------------
#include "waveform.hpp"

#include "error.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <utility>

namespace ilcm::measure {

namespace {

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

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

// --- Construction -------------------------------------------------------

Waveform::Waveform(std::string source, std::vector<std::string> names,
                   std::vector<std::vector<double>> columns)
    : source_(std::move(source)), names_(std::move(names)), columns_(std::move(columns))
{
    if (names_.size() != columns_.size())
        throw MeasureError(source_ + ": " + std::to_string(names_.size()) + " names for "
                           + std::to_string(columns_.size()) + " columns");
    if (names_.size() < 2)
        throw MeasureError(source_ + ": needs time and at least one signal column");
    if (lower(names_.front()) != "time")
        throw MeasureError(source_ + ": first column is '" + names_.front()
                           + "', expected 'time'");

    const std::size_t rows = columns_.front().size();
    for (std::size_t c = 1; c < columns_.size(); ++c)
        if (columns_[c].size() != rows)
            throw MeasureError(source_ + ": column '" + names_[c] + "' holds "
                               + std::to_string(columns_[c].size()) + " samples, time holds "
                               + std::to_string(rows));
    if (rows < 2)
        throw MeasureError(source_ + ": fewer than two samples");

    const std::vector<double>& t = columns_.front();
    for (std::size_t i = 1; i < rows; ++i)
        if (!(t[i] > t[i - 1]))
            throw MeasureError(source_ + ": time does not increase at sample "
                               + std::to_string(i));
}

// --- Loading ------------------------------------------------------------

Waveform Waveform::load(const std::string& path)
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

    double probe = 0.0;
    if (parse_number(names.front(), probe))
        throw MeasureError(path + ":" + std::to_string(line_number)
                           + ": first line holds numbers, not column names"
                           + " (write it with wr_vecnames set)");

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

        std::vector<double> row(tokens.size());
        for (std::size_t c = 0; c < tokens.size(); ++c)
            if (!parse_number(tokens[c], row[c]))
                throw MeasureError(where + "'" + tokens[c] + "' in column '" + names[c]
                                   + "' is not a number");

        // XSPICE events repeat a time point; the last sample there stands.
        const std::vector<double>& t = columns.front();
        if (!t.empty() && row.front() < t.back())
            throw MeasureError(where + "time does not increase");
        if (!t.empty() && row.front() == t.back())
            for (auto& column : columns)
                column.pop_back();

        for (std::size_t c = 0; c < row.size(); ++c)
            columns[c].push_back(row[c]);
    }

    if (columns.front().empty())
        throw MeasureError(path + ": header only, no samples");
    return Waveform(path, std::move(names), std::move(columns));
}

// --- Columns ------------------------------------------------------------

// Names match without regard to case, as in SPICE itself.
bool Waveform::has(const std::string& name) const
{
    const std::string key = lower(name);
    for (const std::string& candidate : names_)
        if (lower(candidate) == key)
            return true;
    return false;
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    const std::string key = lower(name);
    for (std::size_t c = 0; c < names_.size(); ++c)
        if (lower(names_[c]) == key)
            return columns_[c];

    std::string known;
    for (const std::string& candidate : names_)
        known += (known.empty() ? "" : " ") + candidate;
    throw MeasureError(source_ + ": no column '" + name + "' (columns: " + known + ")");
}

std::vector<double> Waveform::difference(const std::string& positive,
                                         const std::string& negative) const
{
    std::vector<double> result = column(positive);
    if (negative.empty())
        return result;

    const std::vector<double>& minus = column(negative);
    for (std::size_t i = 0; i < result.size(); ++i)
        result[i] -= minus[i];
    return result;
}

}  // namespace ilcm::measure
