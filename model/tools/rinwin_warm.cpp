// Warm-start codes from block measurements
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct DcoPoint {
    int band;
    int fine;
    double freq;
};

struct TdcPoint {
    double delay;
    int code;
};

[[noreturn]] void fail(const std::string& message)
{
    throw std::runtime_error(message);
}

// Read numeric rows, skipping comments and blank lines
std::vector<std::vector<std::string>> read_rows(const std::string& path, size_t columns)
{
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    std::vector<std::vector<std::string>> rows;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#') continue;
        std::istringstream fields(line);
        std::vector<std::string> row;
        std::string token;
        while (fields >> token) row.push_back(token);
        if (row.size() != columns)
            fail(path + ":" + std::to_string(number) + ": expected " + std::to_string(columns) + " fields");
        rows.push_back(row);
    }
    if (rows.empty()) fail(path + ": no data");
    return rows;
}

double to_number(const std::string& token, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (end == token.c_str() || *end != '\0' || !std::isfinite(value))
        fail(where + ": not a number: " + token);
    return value;
}

int to_code(const std::string& token, const std::string& where)
{
    double value = to_number(token, where);
    if (value != std::floor(value)) fail(where + ": not an integer: " + token);
    return static_cast<int>(value);
}

std::vector<DcoPoint> read_dco(const std::string& path)
{
    std::vector<DcoPoint> points;
    for (const auto& row : read_rows(path, 3)) {
        DcoPoint point{to_code(row[0], path), to_code(row[1], path), to_number(row[2], path)};
        if (point.band < 0 || point.band > 127 || point.fine < 0 || point.fine > 1023 || point.freq <= 0)
            fail(path + ": code or frequency out of range");
        points.push_back(point);
    }
    return points;
}

std::vector<TdcPoint> read_tdc(const std::string& path)
{
    std::vector<TdcPoint> points;
    for (const auto& row : read_rows(path, 2)) points.push_back({to_number(row[0], path), to_code(row[1], path)});
    return points;
}

std::map<std::string, double> read_delays(const std::string& path)
{
    std::map<std::string, double> delays;
    for (const auto& row : read_rows(path, 2)) delays[row[0]] = to_number(row[1], path);
    return delays;
}

double lookup(const std::map<std::string, double>& delays, const std::string& name, const std::string& path)
{
    auto found = delays.find(name);
    if (found == delays.end()) fail(path + ": no " + name);
    return found->second;
}

struct Options {
    std::map<std::string, std::string> values;

    const std::string& get(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end()) fail("missing --" + name);
        return found->second;
    }

    double number(const std::string& name) const { return to_number(get(name), "--" + name); }
};

Options parse(int argc, char** argv, int first)
{
    Options options;
    for (int i = first; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) fail("bad argument " + key);
        options.values[key.substr(2)] = argv[i + 1];
    }
    return options;
}

// Pick the band whose mid-scale frequency is nearest the target
int choose_band(const Options& options)
{
    auto points = read_dco(options.get("dco"));
    double target = options.number("n") * options.number("fref");
    int best = -1;
    double best_error = 0;
    for (const auto& point : points) {
        double error = std::fabs(point.freq - target);
        if (best < 0 || error < best_error) {
            best = point.band;
            best_error = error;
        }
    }
    std::printf("band = %d\n", best);
    std::printf("band_error_pct = %.4f\n", 100.0 * best_error / target);
    return 0;
}

// Centre the window between reference-aligned DCO edges
int choose_trim(const Options& options)
{
    std::string first_path = options.get("delays-low");
    std::string last_path = options.get("delays-high");
    double d_low = lookup(read_delays(first_path), "ref_to_win", first_path);
    double d_high = lookup(read_delays(last_path), "ref_to_win", last_path);
    double refclk = lookup(read_delays(first_path), "ref_to_refclk", first_path);
    double period = 1.0 / (options.number("n") * options.number("fref"));
    double lsb = (d_high - d_low) / 63.0;
    if (lsb <= 0) fail("trim delay does not rise with the code");

    // Smallest trim that puts the aligned edge half a period after the window opens
    int best = -1;
    double best_error = 0;
    for (int trim = 0; trim < 64; ++trim) {
        double opening = d_low + trim * lsb - refclk;
        double phase = std::fmod(opening, period);
        if (phase < 0) phase += period;
        double error = std::fabs(phase - 0.5 * period);
        if (best < 0 || error < best_error - 0.25 * lsb) {
            best = trim;
            best_error = error;
        }
    }
    std::printf("trim = %d\n", best);
    std::printf("trim_lsb_ps = %.3f\n", lsb * 1e12);
    std::printf("trim_centre_error_ps = %.3f\n", best_error * 1e12);
    return 0;
}

// Fit f = a + b * fine on one band by least squares
void fit_band(const std::vector<DcoPoint>& points, int band, double& intercept, double& slope)
{
    double count = 0, sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
    for (const auto& point : points) {
        if (point.band != band) continue;
        count += 1;
        sum_x += point.fine;
        sum_y += point.freq;
        sum_xx += double(point.fine) * point.fine;
        sum_xy += point.fine * point.freq;
    }
    double denominator = count * sum_xx - sum_x * sum_x;
    if (count < 2 || denominator <= 0) fail("band " + std::to_string(band) + " needs two fine codes");
    slope = (count * sum_xy - sum_x * sum_y) / denominator;
    intercept = (sum_y - slope * sum_x) / count;
}

// Find the delay at which each code is first reached
std::map<int, double> code_edges(const std::vector<TdcPoint>& transfer)
{
    std::map<int, double> first_delay;
    for (const auto& point : transfer) {
        auto found = first_delay.find(point.code);
        if (found == first_delay.end() || point.delay < found->second) first_delay[point.code] = point.delay;
    }

    // Drop the lowest code, whose first delay is where the data starts
    if (!first_delay.empty()) first_delay.erase(first_delay.begin());
    return first_delay;
}

// Continuous code at a delay, from the measured code edges
double code_at(const std::map<int, double>& first_delay, double delay)
{
    for (auto edge = first_delay.begin(); edge != first_delay.end(); ++edge) {
        auto next = std::next(edge);
        if (next == first_delay.end()) break;
        if (next->first != edge->first + 1) continue;
        if (delay >= edge->second && delay < next->second)
            return edge->first + (delay - edge->second) / (next->second - edge->second);
    }
    fail("the aligned DCO edge falls outside the measured TDC transfer");
}

int warm_codes(const Options& options)
{
    double n = options.number("n");
    double fref = options.number("fref");
    double target = n * fref;
    int band = static_cast<int>(options.number("band"));
    int trim = static_cast<int>(options.number("trim"));
    auto points = read_dco(options.get("dco"));
    auto transfer = read_tdc(options.get("tdc"));
    std::string delays_path = options.get("delays");
    auto delays = read_delays(delays_path);

    // Fine code and gain on the chosen band
    double intercept, slope;
    fit_band(points, band, intercept, slope);

    // Take the line measured in the loop deck itself where there is one
    if (options.values.count("deck")) {
        std::vector<DcoPoint> deck;
        for (const auto& row : read_rows(options.get("deck"), 2)) {
            DcoPoint point{band, to_code(row[0], options.get("deck")), to_number(row[1], options.get("deck"))};
            if (point.fine < 0 || point.fine > 1023 || point.freq <= 0)
                fail(options.get("deck") + ": code or frequency out of range");
            deck.push_back(point);
        }
        fit_band(deck, band, intercept, slope);
    }
    if (slope <= 0) fail("frequency does not rise with the fine code");
    double fine_exact = (target - intercept) / slope;
    if (fine_exact < 0 || fine_exact > 1023) fail("4N f_ref lies outside the band's fine range");
    int fine = static_cast<int>(std::lround(fine_exact));
    int integrator = static_cast<int>(std::lround(fine_exact * 64.0));
    double gain = slope / fref;
    double held_freq = intercept + slope * fine;

    // Code of the reference-aligned DCO edge
    double period = 1.0 / target;
    double opening = lookup(delays, "ref_to_win", delays_path) - lookup(delays, "ref_to_refclk", delays_path);
    double delay = std::fmod(-opening, period);
    if (delay < 0) delay += period;
    auto first_delay = code_edges(transfer);
    double aligned = code_at(first_delay, delay);

    // Period in codes from the inner code edges
    double low = 0, high = 0;
    int code_low = -1, code_high = -1;
    for (const auto& edge : first_delay) {
        if (edge.first < 2 || edge.first > 50) continue;
        if (code_low < 0) { code_low = edge.first; low = edge.second; }
        code_high = edge.first;
        high = edge.second;
    }
    if (code_high - code_low < 4) fail("too few TDC code edges to measure tau");
    double tau = (high - low) / (code_high - code_low);
    double period_codes = period / tau;

    // Dithered mean code sits half a code below the edge position
    double target_code = aligned - 0.5;

    int period_reg = static_cast<int>(std::lround(4 * period_codes));
    int target_reg = static_cast<int>(std::lround(4 * target_code));
    int gain_reg = static_cast<int>(std::lround(gain * 65536.0));
    if (period_reg < 32 || period_reg > 255) fail("P outside 8 to 63 codes");
    if (target_reg < 0 || target_reg > 255) fail("q* outside the register");
    if (gain_reg < 1 || gain_reg > 65535) fail("K outside the register");

    // Write the harness's warm-start words
    std::ofstream out(options.get("out"));
    if (!out) fail("cannot write " + options.get("out"));
    int words[] = {static_cast<int>(n), band, fine, integrator, trim, period_reg, target_reg, gain_reg, 0};
    for (int word : words) {
        char text[8];
        std::snprintf(text, sizeof text, "%04x", word & 0xffff);
        out << text << "\n";
    }

    std::printf("band = %d\n", band);
    std::printf("fine = %d\n", fine);
    std::printf("fine_exact = %.4f\n", fine_exact);
    std::printf("trim = %d\n", trim);
    std::printf("fine_lsb_hz = %.6g\n", slope);
    std::printf("gain_periods_per_code = %.6g\n", gain);
    std::printf("tau_ps = %.4f\n", tau * 1e12);
    std::printf("period_codes = %.4f\n", period_codes);
    std::printf("aligned_delay_ps = %.4f\n", delay * 1e12);
    std::printf("target_codes = %.4f\n", target_code);
    std::printf("frequency_error_hz = %.6g\n", held_freq - target);
    std::printf("drift_ps_per_cycle = %.4f\n", (n / held_freq - n / target) * 1e12);
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2) fail("usage: rinwin-warm band|trim|codes --option value ...");
        std::string command = argv[1];
        Options options = parse(argc, argv, 2);
        if (command == "band") return choose_band(options);
        if (command == "trim") return choose_trim(options);
        if (command == "codes") return warm_codes(options);
        fail("unknown command " + command);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rinwin-warm: %s\n", error.what());
        return 1;
    }
}
