// Model parameters
#include "loop/loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace rinwin {

namespace {

[[noreturn]] void fail(const std::string& message)
{
    throw ModelError(message);
}

double to_number(const std::string& text, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        fail(where + ": not a number: '" + text + "'");
    return value;
}

// Split "prefix<number>_<number>..." names into their numbers
bool match_indexed(const std::string& name, const std::string& prefix, const std::string& suffix,
                   std::vector<int>& numbers)
{
    if (name.size() <= prefix.size() + suffix.size()) return false;
    if (name.compare(0, prefix.size(), prefix) != 0) return false;
    if (name.compare(name.size() - suffix.size(), suffix.size(), suffix) != 0) return false;
    std::string middle = name.substr(prefix.size(), name.size() - prefix.size() - suffix.size());
    numbers.clear();
    std::stringstream parts(middle);
    std::string part;
    while (std::getline(parts, part, '_')) {
        if (part.empty() || part.find_first_not_of("0123456789") != std::string::npos) return false;
        numbers.push_back(std::atoi(part.c_str()));
    }
    return !numbers.empty();
}

// Period at one sampled band, interpolated over fine
double band_period(const std::vector<DcoPoint>& points, double fine)
{
    if (points.size() == 1) return 1.0 / points[0].hz;

    // Fit a parabola through exactly three codes, else join the codes
    if (points.size() == 3) {
        double result = 0;
        for (int i = 0; i < 3; ++i) {
            double term = 1.0 / points[i].hz;
            for (int j = 0; j < 3; ++j)
                if (j != i) term *= (fine - points[j].fine) / double(points[i].fine - points[j].fine);
            result += term;
        }
        return result;
    }
    size_t upper = 1;
    while (upper + 1 < points.size() && points[upper].fine < fine) ++upper;
    const DcoPoint& a = points[upper - 1];
    const DcoPoint& b = points[upper];
    double weight = (fine - a.fine) / double(b.fine - a.fine);
    return 1.0 / a.hz + weight * (1.0 / b.hz - 1.0 / a.hz);
}

} // namespace

Parameters Parameters::load(const std::string& path)
{
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    Parameters result;
    result.dco.clear();
    result.window_delay_ps.clear();
    result.code_edge_ps.clear();
    std::map<int, double> edges;
    std::map<int, double> dither;
    std::map<int, double> taus;
    bool transfer_given = false;
    std::set<std::string> seen;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#') continue;

        // Split one "name = value" line
        size_t equals = line.find('=');
        if (equals == std::string::npos) fail(where + ": expected name = value");
        std::istringstream left(line.substr(0, equals)), right(line.substr(equals + 1));
        std::string name, value, extra;
        left >> name;
        right >> value;
        if (name.empty() || value.empty() || (left >> extra) || (right >> extra))
            fail(where + ": expected name = value");
        if (!seen.insert(name).second) fail(where + ": " + name + " given twice");

        std::vector<int> index;
        if (name == "corner") {
            result.corner = value;
            continue;
        }
        double x = to_number(value, where);
        if (match_indexed(name, "dco_", "_hz", index) && index.size() == 2) {
            if (index[0] > 127 || index[1] > 1023 || x <= 0) fail(where + ": DCO point out of range");
            result.dco.push_back({index[0], index[1], x});
        } else if (match_indexed(name, "window_trim", "_ps", index) && index.size() == 1) {
            if (index[0] > 63) fail(where + ": trim out of range");
            result.window_delay_ps[index[0]] = x;
        } else if (match_indexed(name, "tdc_edge", "_ps", index) && index.size() == 1) {
            if (index[0] > 51) fail(where + ": TDC edge out of range");
            edges[index[0]] = x;
        } else if (match_indexed(name, "dither_offset", "_ps", index) && index.size() == 1) {
            if (index[0] < 1 || index[0] > 3) fail(where + ": dither code out of range");
            dither[index[0]] = x;
        } else if (match_indexed(name, "tau_select", "_ps", index) && index.size() == 1) {
            if (index[0] >= line_selects) fail(where + ": line select out of range");
            taus[index[0]] = x;
        } else if (name == "transfer_select") {
            if (x != std::floor(x) || x < 0 || x >= line_selects) fail(where + ": transfer_select must be 0 to 3");
            result.transfer_select = int(x);
            transfer_given = true;
        } else if (name == "reference_hz") result.reference_hz = x;
        else if (name == "code_delay_ps") result.code_delay_ps = x;
        else if (name == "ctl_delay_ps") result.ctl_delay_ps = x;
        else if (name == "sign_balance_ps") result.sign_balance_ps = x;
        else if (name == "sign_arm_ps") result.sign_arm_ps = x;
        else if (name == "sign_polarity") {
            if (x != 1 && x != -1) fail(where + ": sign_polarity must be 1 or -1");
            result.sign_polarity = int(x);
        }
        else if (name == "gate_delay_ps") result.gate_delay_ps = x;
        else if (name == "dco_white_pn_dbc") result.dco_white_pn_dbc = x;
        else if (name == "dco_flicker_corner_hz") result.dco_flicker_corner_hz = x;
        else if (name == "dco_pn_carrier_hz") result.dco_pn_carrier_hz = x;
        else if (name == "dco_pn_offset_hz") result.dco_pn_offset_hz = x;
        else if (name == "ref_buffer_jitter_fs") result.ref_buffer_jitter_fs = x;
        else if (name == "aperture_jitter_fs") result.aperture_jitter_fs = x;
        else if (name == "tdc_jitter_fs") result.tdc_jitter_fs = x;
        else fail(where + ": unknown parameter " + name);
    }

    // Edges must be complete, from 0 to 51
    for (int k = 0; k < 52; ++k) {
        auto found = edges.find(k);
        if (found == edges.end()) fail(path + ": no tdc_edge" + std::to_string(k) + "_ps");
        result.code_edge_ps.push_back(found->second);
    }

    // Dither offsets must be complete, codes 1 to 3
    result.dither_offset_ps.assign(1, 0.0);
    for (int k = 1; k < 4; ++k) {
        auto found = dither.find(k);
        if (found == dither.end()) fail(path + ": no dither_offset" + std::to_string(k) + "_ps");
        result.dither_offset_ps.push_back(found->second);
    }

    // Line taus and the transfer's select, which a file fitted before the line select lacks
    for (int select = 0; select < line_selects; ++select) {
        auto found = taus.find(select);
        if (found == taus.end())
            fail(path + ": no tau_select" + std::to_string(select) + "_ps, so the file predates the line select; fit it again with --line");
        result.tau_select_ps[size_t(select)] = found->second;
    }
    if (!transfer_given) fail(path + ": no transfer_select, so the file predates the line select; fit it again with --line");
    result.check();
    return result;
}

void Parameters::save(const std::string& path) const
{
    check();
    std::ofstream out(path);
    if (!out) fail("cannot write " + path);
    char text[160];
    auto put = [&](const std::string& name, double value) {
        if (std::isnan(value)) return;
        std::snprintf(text, sizeof text, "%s = %.10g\n", name.c_str(), value);
        out << text;
    };
    out << "corner = " << corner << "\n";
    put("reference_hz", reference_hz);
    for (const auto& point : dco) {
        std::snprintf(text, sizeof text, "dco_%03d_%04d_hz", point.band, point.fine);
        put(text, point.hz);
    }
    put("code_delay_ps", code_delay_ps);
    for (const auto& [trim, delay] : window_delay_ps) {
        std::snprintf(text, sizeof text, "window_trim%02d_ps", trim);
        put(text, delay);
    }
    for (size_t k = 1; k < dither_offset_ps.size(); ++k) {
        std::snprintf(text, sizeof text, "dither_offset%zu_ps", k);
        put(text, dither_offset_ps[k]);
    }
    put("ctl_delay_ps", ctl_delay_ps);
    for (size_t k = 0; k < code_edge_ps.size(); ++k) {
        std::snprintf(text, sizeof text, "tdc_edge%02zu_ps", k);
        put(text, code_edge_ps[k]);
    }
    for (int select = 0; select < line_selects; ++select)
        put("tau_select" + std::to_string(select) + "_ps", tau_select_ps[size_t(select)]);
    put("transfer_select", transfer_select);
    put("sign_balance_ps", sign_balance_ps);
    put("sign_polarity", sign_polarity);
    put("sign_arm_ps", sign_arm_ps);
    put("gate_delay_ps", gate_delay_ps);
    put("dco_white_pn_dbc", dco_white_pn_dbc);
    put("dco_flicker_corner_hz", dco_flicker_corner_hz);
    put("dco_pn_carrier_hz", dco_pn_carrier_hz);
    put("dco_pn_offset_hz", dco_pn_offset_hz);
    put("ref_buffer_jitter_fs", ref_buffer_jitter_fs);
    put("aperture_jitter_fs", aperture_jitter_fs);
    put("tdc_jitter_fs", tdc_jitter_fs);
    if (!out) fail("cannot write " + path);
}

void Parameters::check() const
{
    if (!(reference_hz > 0)) fail("reference_hz must be positive");
    std::set<int> bands;
    for (const auto& point : dco) bands.insert(point.band);
    if (bands.size() < 2) fail("the DCO needs points on at least two bands");
    for (int band : bands) {
        std::set<int> fines;
        for (const auto& point : dco)
            if (point.band == band && !fines.insert(point.fine).second)
                fail("band " + std::to_string(band) + " has fine " + std::to_string(point.fine) + " twice");
        if (fines.size() < 2) fail("band " + std::to_string(band) + " needs at least two fine codes");
    }
    if (window_delay_ps.empty()) fail("no window delay");
    if (code_edge_ps.size() != 52) fail("the TDC needs 52 code edges");
    for (size_t k = 1; k < code_edge_ps.size(); ++k)
        if (code_edge_ps[k] < code_edge_ps[k - 1]) fail("TDC code edges fall at edge " + std::to_string(k));
    if (!(ctl_delay_ps > 0)) fail("ctl_delay_ps must be positive");
    if (sign_polarity != 1 && sign_polarity != -1) fail("sign_polarity must be 1 or -1");
    if (dither_offset_ps.size() != 4 || dither_offset_ps[0] != 0.0) fail("the aperture needs four dither offsets, the first 0");
    for (size_t k = 1; k < dither_offset_ps.size(); ++k)
        if (!(dither_offset_ps[k] > dither_offset_ps[k - 1])) fail("the dither offsets must rise with the code");
    if (transfer_select < 0 || transfer_select >= line_selects) fail("transfer_select must be 0 to 3");
    for (int select = 0; select < line_selects; ++select) {
        double tau = tau_select_ps[size_t(select)];
        if (!(tau > 0) || !std::isfinite(tau)) fail("tau_select" + std::to_string(select) + "_ps must be positive");
        if (select > 0 && !(tau > tau_select_ps[size_t(select) - 1]))
            fail("the line's tau must rise with the load select, at select " + std::to_string(select));
    }
}

bool Parameters::noise_known() const
{
    return std::isfinite(dco_white_pn_dbc) && std::isfinite(dco_flicker_corner_hz) &&
           std::isfinite(ref_buffer_jitter_fs) && std::isfinite(aperture_jitter_fs) &&
           std::isfinite(tdc_jitter_fs);
}

double Parameters::dco_hz(int band, double fine) const
{
    // Collect each sampled band's points, sorted by fine
    std::map<int, std::vector<DcoPoint>> bands;
    for (const auto& point : dco) bands[point.band].push_back(point);
    for (auto& [number, points] : bands)
        std::sort(points.begin(), points.end(), [](const DcoPoint& a, const DcoPoint& b) { return a.fine < b.fine; });

    auto exact = bands.find(band);
    if (exact != bands.end()) return 1.0 / band_period(exact->second, fine);

    // Interpolate the period linearly over band between sampled bands
    auto upper = bands.upper_bound(band);
    if (upper == bands.begin()) ++upper;
    if (upper == bands.end()) --upper;
    auto lower = std::prev(upper);
    double a = band_period(lower->second, fine);
    double b = band_period(upper->second, fine);
    double weight = (band - lower->first) / double(upper->first - lower->first);
    return 1.0 / (a + weight * (b - a));
}

double Parameters::window_ps(int trim) const
{
    if (window_delay_ps.size() == 1) return window_delay_ps.begin()->second;
    auto upper = window_delay_ps.upper_bound(trim);
    if (upper == window_delay_ps.begin()) ++upper;
    if (upper == window_delay_ps.end()) --upper;
    auto lower = std::prev(upper);
    double weight = (trim - lower->first) / double(upper->first - lower->first);
    return lower->second + weight * (upper->second - lower->second);
}

double Parameters::line_scale(int select) const
{
    if (select < 0 || select >= line_selects) fail("line select " + std::to_string(select) + " out of range");
    return tau_select_ps[size_t(select)] / tau_select_ps[size_t(transfer_select)];
}

double Parameters::tau_ps(int select) const
{
    // Mean code width over the inner codes 2 to 50
    return (code_edge_ps[49] - code_edge_ps[1]) / 48.0 * line_scale(select);
}

// Code edge at a select, scaled about the first edge
//   The first edge is the delay to the line's input, which the load select does not change.
double Parameters::code_edge_at(int select, int k) const
{
    return code_edge_ps[0] + (code_edge_ps[size_t(k)] - code_edge_ps[0]) * line_scale(select);
}

// Dither offset at a select
//   The aperture's dither unit carries the same switched load as the line, so its offsets
//   scale with tau.
double Parameters::dither_at(int select, int code) const
{
    return dither_offset_ps[size_t(code & 3)] * line_scale(select);
}

double Parameters::dither_step_ps() const
{
    return (dither_offset_ps[3] - dither_offset_ps[0]) / 3.0;
}

int Parameters::tdc_code(double delay_ps, int select) const
{
    int code = 0;
    while (code < int(code_edge_ps.size()) && code_edge_at(select, code) < delay_ps) ++code;
    return code;
}

int Parameters::warm_line_select() const
{
    double middle = std::sqrt(tau_low_ps * tau_high_ps);
    int best = 0;
    for (int select = 1; select < line_selects; ++select)
        if (std::fabs(std::log(tau_ps(select) / middle)) < std::fabs(std::log(tau_ps(best) / middle))) best = select;
    return best;
}

} // namespace rinwin
