// Waveform and table reader
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Parse a whole token as a finite number
bool parse_number(const std::string& token, double& value);

struct Waveform {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    std::size_t column_index(const std::string& name) const;
    const std::vector<double>& signal(const std::string& name) const;
};

Waveform parse_wrdata(std::istream& in, const std::string& source);
Waveform read_wrdata(const std::string& path);

using Table = std::vector<std::vector<double>>;

Table parse_table(std::istream& in, std::size_t columns, const std::string& source);
Table read_table(const std::string& path, std::size_t columns);

} // namespace meas
