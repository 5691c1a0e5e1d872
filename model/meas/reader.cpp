// Waveform and table reader
#include "meas/reader.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> tokens;
    std::istringstream stream(line);
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// Strip the v( ) wrapper ngspice puts on node voltages
std::string bare_name(const std::string& name)
{
    std::string text = lower(name);
    if (text.size() > 3 && text.compare(0, 2, "v(") == 0 && text.back() == ')')
        return text.substr(2, text.size() - 3);
    return text;
}

bool is_blank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(),
                       [](unsigned char c) { return std::isspace(c) != 0; });
}

bool is_comment(const std::string& line)
{
    const auto first = line.find_first_not_of(" \t\r");
    return first != std::string::npos && line[first] == '#';
}

std::vector<double> parse_row(const std::vector<std::string>& tokens, const std::string& where)
{
    std::vector<double> row;
    row.reserve(tokens.size());
    for (const auto& token : tokens) {
        double value = 0.0;
        if (!parse_number(token, value))
            throw Error(where + ": not a number: '" + token + "'");
        row.push_back(value);
    }
    return row;
}

std::ifstream open(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open file");
    return in;
}

} // namespace

bool parse_number(const std::string& token, double& value)
{
    if (token.empty())
        return false;
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    const double parsed = std::strtod(begin, &end);
    if (end != begin + token.size() || errno == ERANGE || !std::isfinite(parsed))
        return false;
    value = parsed;
    return true;
}

std::size_t Waveform::column_index(const std::string& name) const
{
    // Prefer an exact name, then fall back to the bare node name
    const std::string wanted = lower(name);
    std::vector<std::size_t> matches;
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == wanted)
            matches.push_back(i);
    if (matches.empty()) {
        const std::string bare = bare_name(name);
        for (std::size_t i = 0; i < names.size(); ++i)
            if (bare_name(names[i]) == bare)
                matches.push_back(i);
    }
    if (matches.empty())
        throw Error(source + ": no column named '" + name + "'");
    if (matches.size() > 1)
        throw Error(source + ": column name '" + name + "' is ambiguous");
    return matches.front();
}

const std::vector<double>& Waveform::signal(const std::string& name) const
{
    return columns[column_index(name)];
}

Waveform parse_wrdata(std::istream& in, const std::string& source)
{
    Waveform wave;
    wave.source = source;

    // Read header
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (!is_blank(line))
            break;
    }
    if (is_blank(line))
        throw Error(source + ": empty file");
    wave.names = split(line);
    if (lower(wave.names.front()) != "time")
        throw Error(source + ": first column is '" + wave.names.front() + "', expected 'time'");

    // A second time column means the file was written without wr_singlescale.
    for (std::size_t i = 1; i < wave.names.size(); ++i)
        if (lower(wave.names[i]) == "time")
            throw Error(source + ": repeated time column, write with 'set wr_singlescale'");
    if (wave.names.size() < 2)
        throw Error(source + ": no signal columns");
    wave.columns.assign(wave.names.size(), {});

    // Read rows
    while (std::getline(in, line)) {
        ++line_number;
        if (is_blank(line))
            continue;
        const std::string where = source + ":" + std::to_string(line_number);
        const auto tokens = split(line);
        if (tokens.size() != wave.names.size())
            throw Error(where + ": " + std::to_string(tokens.size()) + " fields, expected " +
                        std::to_string(wave.names.size()));
        const auto row = parse_row(tokens, where);
        auto& time = wave.columns.front();
        if (!time.empty() && row.front() <= time.back())
            throw Error(where + ": time does not increase");
        for (std::size_t i = 0; i < row.size(); ++i)
            wave.columns[i].push_back(row[i]);
    }

    if (wave.columns.front().empty())
        throw Error(source + ": no data rows");
    return wave;
}

Waveform read_wrdata(const std::string& path)
{
    auto in = open(path);
    return parse_wrdata(in, path);
}

Table parse_table(std::istream& in, std::size_t columns, const std::string& source)
{
    Table table;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (is_blank(line) || is_comment(line))
            continue;
        const std::string where = source + ":" + std::to_string(line_number);
        const auto tokens = split(line);
        if (tokens.size() != columns)
            throw Error(where + ": " + std::to_string(tokens.size()) + " fields, expected " +
                        std::to_string(columns));
        table.push_back(parse_row(tokens, where));
    }
    if (table.empty())
        throw Error(source + ": no data rows");
    return table;
}

Table read_table(const std::string& path, std::size_t columns)
{
    auto in = open(path);
    return parse_table(in, columns, path);
}

} // namespace meas
