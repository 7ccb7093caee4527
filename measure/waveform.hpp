// ------------------------------------------------------------------------
// waveform.hpp    named columns of an ngspice wrdata table
// ------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace ilcm::measure {

class Waveform {
public:
    Waveform(std::string source, std::vector<std::string> names,
             std::vector<std::vector<double>> columns);

    // Expects `set wr_singlescale` and `set wr_vecnames`, so the first
    // line names the columns and time comes first.
    static Waveform load(const std::string& path);

    const std::string& source() const { return source_; }
    const std::vector<std::string>& names() const { return names_; }
    std::size_t size() const { return columns_.front().size(); }

    const std::vector<double>& time() const { return columns_.front(); }
    bool has(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;

    // positive minus negative, or positive alone when negative is empty
    std::vector<double> difference(const std::string& positive,
                                   const std::string& negative) const;

private:
    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

}  // namespace ilcm::measure
