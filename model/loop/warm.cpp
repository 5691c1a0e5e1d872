// Warm-start codes
#include "loop/loop_model.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>

namespace rinwin {

namespace {

[[noreturn]] void fail(const std::string& message)
{
    throw ModelError(message);
}

// Register limits, in the harness's word order, DITHER and LINE last and optional
//   TARGET holds q* in sixteenths of a code.
constexpr int words = 11;
constexpr int required_words = 9;
constexpr int limits[words] = {24, 127, 1023, 0xffff, 63, 255, 1023, 0xffff, 31, 255, 3};

} // namespace

WarmStart WarmStart::load_hex(const std::string& path)
{
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    std::vector<int> values;
    std::string text;
    while (std::getline(in, text)) {
        size_t first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos) continue;
        size_t last = text.find_last_not_of(" \t\r");
        std::string word = text.substr(first, last - first + 1);
        if (word.size() > 4 || word.find_first_not_of("0123456789abcdefABCDEF") != std::string::npos)
            fail(path + ": not a hex word: '" + word + "'");
        values.push_back(int(std::stoul(word, nullptr, 16)));
    }
    if (values.size() < size_t(required_words) || values.size() > size_t(words))
        fail(path + ": expected " + std::to_string(required_words) + " to " + std::to_string(words) + " words");
    for (size_t i = 0; i < values.size(); ++i)
        if (values[i] > limits[i]) fail(path + ": word " + std::to_string(i) + " out of range");
    if (values[0] < 12) fail(path + ": N below 12");
    WarmStart start;
    start.n = values[0];
    start.band = values[1];
    start.fine = values[2];
    start.integrator = values[3];
    start.trim = values[4];
    start.period = values[5];
    start.target = values[6];
    start.gain = values[7];
    start.loop = values[8];
    if (values.size() > 9) start.dither = values[9];
    if (values.size() > 10) start.line = values[10];
    return start;
}

void WarmStart::save_hex(const std::string& path) const
{
    const int values[words] = {n, band, fine, integrator, trim, period, target, gain, loop, dither, line};
    for (int i = 0; i < words; ++i)
        if (values[i] < 0 || values[i] > limits[i]) fail("warm start word " + std::to_string(i) + " out of range");
    std::ofstream out(path);
    if (!out) fail("cannot write " + path);
    for (int value : values) {
        char text[8];
        std::snprintf(text, sizeof text, "%04x\n", value);
        out << text;
    }
    if (!out) fail("cannot write " + path);
}

WarmStart warm_codes(const Parameters& parameters, int n, double target_shift_codes)
{
    const Parameters& p = parameters;
    double target_hz = n * p.reference_hz;
    WarmStart start;
    start.n = n;

    // Line select nearest the middle of the tau budget
    start.line = p.warm_line_select();
    double tau = p.tau_ps(start.line);

    // Band nearest 4N f_ref at mid-scale fine
    double best = 0;
    for (int band = 0; band < 128; ++band) {
        double error = std::fabs(p.dco_hz(band, 512) - target_hz);
        if (band == 0 || error < best) {
            best = error;
            start.band = band;
        }
    }

    // Fine code by bisection, since the interpolated line is monotonic
    double low = 0, high = 1023;
    if (p.dco_hz(start.band, low) > target_hz || p.dco_hz(start.band, high) < target_hz)
        fail("N = " + std::to_string(n) + " lies outside band " + std::to_string(start.band) + "'s fine range");
    for (int i = 0; i < 60; ++i) {
        double middle = 0.5 * (low + high);
        (p.dco_hz(start.band, middle) < target_hz ? low : high) = middle;
    }
    double fine_exact = 0.5 * (low + high);
    start.fine = int(std::lround(fine_exact));
    start.integrator = int(std::lround(fine_exact * 64.0));
    double slope = (p.dco_hz(start.band, fine_exact + 8) - p.dco_hz(start.band, fine_exact - 8)) / 16.0;
    start.gain = int(std::lround(slope / p.reference_hz * 65536.0));

    // Smallest trim that puts the aligned DCO edge half a period into the window
    double period_ps = 1e12 / target_hz;
    double lsb = (p.window_ps(63) - p.window_ps(0)) / 63.0;
    double best_error = 0;
    for (int trim = 0; trim < 64; ++trim) {
        double phase = std::fmod(p.window_ps(trim), period_ps);
        double error = std::fabs(phase - 0.5 * period_ps);
        if (trim == 0 || error < best_error - 0.25 * lsb) {
            start.trim = trim;
            best_error = error;
        }
    }

    // Continuous code of the aligned edge
    double delay = std::fmod(-p.window_ps(start.trim), period_ps);
    if (delay < 0) delay += period_ps;
    int code = p.tdc_code(delay, start.line);
    if (code < 1 || code >= 52) fail("the aligned DCO edge falls outside the TDC's code edges");
    double below = p.code_edge_at(start.line, code - 1), above = p.code_edge_at(start.line, code);
    double aligned = code + (delay - below) / (above - below);

    // The mean code sits half a code below the edge position
    start.period = int(std::lround(4.0 * period_ps / tau));
    start.target = int(std::lround(target_steps_per_code * (aligned - 0.5 + target_shift_codes)));
    if (start.period < 32 || start.period > 255) fail("P outside 8 to 63 codes");
    if (start.target < 0 || start.target > 1023) fail("q* outside its register");
    if (start.gain < 1 || start.gain > 0xffff) fail("K outside its register");
    if (start.dither < 0 || start.dither > 255) fail("s outside its register");
    return start;
}

} // namespace rinwin
