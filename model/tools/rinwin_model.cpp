// Rinwin loop model runs
#include "loop/analysis.hpp"
#include "loop/figures.hpp"
#include "loop/loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace rinwin;

namespace {

constexpr double pi = 3.14159265358979323846;

[[noreturn]] void fail(const std::string& message)
{
    throw ModelError(message);
}

double to_number(const std::string& text, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) fail(where + ": not a number: '" + text + "'");
    return value;
}

struct Options {
    std::multimap<std::string, std::string> values;

    bool has(const std::string& name) const { return values.count(name) > 0; }

    const std::string& get(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end()) fail("missing --" + name);
        return found->second;
    }

    std::vector<std::string> all(const std::string& name) const
    {
        std::vector<std::string> result;
        auto range = values.equal_range(name);
        for (auto it = range.first; it != range.second; ++it) result.push_back(it->second);
        return result;
    }

    double number(const std::string& name) const { return to_number(get(name), "--" + name); }
    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }

    int integer(const std::string& name, int fallback) const
    {
        double value = number(name, fallback);
        if (value != std::floor(value)) fail("--" + name + " must be a whole number");
        return int(value);
    }

    bool flag(const std::string& name, bool fallback) const
    {
        if (!has(name)) return fallback;
        const std::string& value = get(name);
        if (value == "on" || value == "1") return true;
        if (value == "off" || value == "0") return false;
        fail("--" + name + " takes on or off");
    }
};

Options parse(int argc, char** argv, int first, const std::vector<std::string>& known)
{
    Options options;
    for (int i = first; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) fail("bad argument " + key);
        key = key.substr(2);
        if (std::find(known.begin(), known.end(), key) == known.end()) fail("unknown option --" + key);
        options.values.emplace(key, argv[i + 1]);
    }
    return options;
}

void print(const std::string& name, double value, const char* format = "%.4f")
{
    std::printf("%s = ", name.c_str());
    std::printf(format, value);
    std::printf("\n");
}

void note(const std::string& text)
{
    std::fprintf(stderr, "rinwin-model: %s\n", text.c_str());
}

// Read numeric rows with a fixed number of fields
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

// Fit the model's parameters from the characterisation files
int fit(const Options& options)
{
    Parameters p;
    p.corner = options.get("corner");
    p.reference_hz = options.number("fref", 250e6);

    // DCO points from every sweep, later files replacing earlier codes
    std::map<std::pair<int, int>, double> dco;
    for (const auto& path : options.all("dco")) {
        for (const auto& row : read_rows(path, 3)) {
            double band = to_number(row[0], path), fine = to_number(row[1], path), hz = to_number(row[2], path);
            if (band != std::floor(band) || fine != std::floor(fine) || band < 0 || band > 127 || fine < 0 ||
                fine > 1023 || hz <= 0)
                fail(path + ": code or frequency out of range");
            dco[{int(band), int(fine)}] = hz;
        }
    }
    if (dco.empty()) fail("missing --dco");
    for (const auto& [code, hz] : dco) p.dco.push_back({code.first, code.second, hz});

    // Window delays at each trim, from ref_clk
    std::map<std::string, double> first_delays;
    std::string first_path;
    for (const auto& entry : options.all("delays")) {
        size_t colon = entry.find(':');
        if (colon == std::string::npos) fail("--delays takes TRIM:FILE");
        double trim = to_number(entry.substr(0, colon), "--delays");
        std::string path = entry.substr(colon + 1);
        if (trim != std::floor(trim) || trim < 0 || trim > 63) fail("--delays: trim out of range");
        std::map<std::string, double> delays;
        for (const auto& row : read_rows(path, 2)) delays[row[0]] = to_number(row[1], path);
        auto need = [&](const std::string& name) {
            if (!delays.count(name)) fail(path + ": no " + name);
            return delays[name];
        };
        p.window_delay_ps[int(trim)] = (need("ref_to_win") - need("ref_to_refclk")) * 1e12;
        if (first_path.empty()) {
            first_path = path;
            first_delays = delays;
            p.ctl_delay_ps = (need("ref_to_ctl") - need("ref_to_refclk")) * 1e12;
        }
    }
    if (p.window_delay_ps.empty()) fail("missing --delays");

    // Code edges from the TDC transfer
    std::string transfer_path = options.get("tdc");
    std::vector<std::pair<double, int>> transfer;
    for (const auto& row : read_rows(transfer_path, 2)) {
        double code = to_number(row[1], transfer_path);
        if (code != std::floor(code) || code < 0 || code > 52) fail(transfer_path + ": code out of range");
        transfer.emplace_back(to_number(row[0], transfer_path) * 1e12, int(code));
    }
    std::sort(transfer.begin(), transfer.end());
    for (size_t i = 1; i < transfer.size(); ++i)
        if (transfer[i].second < transfer[i - 1].second) fail(transfer_path + ": the code falls as the delay rises");
    if (transfer.front().second != 0) fail(transfer_path + ": the transfer does not start at code 0");
    for (int k = 0; k < 52; ++k) {
        auto reached = std::find_if(transfer.begin(), transfer.end(),
                                    [k](const std::pair<double, int>& point) { return point.second >= k + 1; });
        if (reached == transfer.end()) fail(transfer_path + ": the transfer never reaches code " + std::to_string(k + 1));
        p.code_edge_ps.push_back(reached->first);
    }

    // Dither offsets and step from the aperture's dither run
    std::string dither_path = options.get("dither");
    auto dither = read_figures(dither_path);
    p.dither_offset_ps = {0.0};
    for (int k = 1; k < 4; ++k)
        p.dither_offset_ps.push_back(figure(dither, "dither_offset" + std::to_string(k) + "_ps", dither_path));
    double step = figure(dither, "dither_step_ps", dither_path);
    std::vector<double> steps;
    for (int k = 1; k < 4; ++k) {
        steps.push_back(p.dither_offset_ps[k] - p.dither_offset_ps[k - 1]);
        if (!(steps.back() > 0)) fail(dither_path + ": the dither offsets do not rise with the code");
    }

    // The step is some mean of the three, so it must lie among them, within their printed rounding
    double slack = std::max(0.02, 0.01 * step);
    if (step < least(steps) - slack || step > greatest(steps) + slack)
        fail(dither_path + ": dither_step_ps lies outside the three measured steps");

    // Line's tau at each load select, and the select of the transfer and dither runs
    std::string line_path = options.get("line");
    auto line = read_figures(line_path);
    for (int select = 0; select < line_selects; ++select)
        p.tau_select_ps[size_t(select)] = figure(line, "tau_select" + std::to_string(select) + "_ps", line_path);
    double transfer_select = figure(line, "line_select", line_path);
    if (transfer_select != std::floor(transfer_select) || transfer_select < 0 || transfer_select >= line_selects)
        fail(line_path + ": line_select must be 0 to 3");
    p.transfer_select = int(transfer_select);
    for (int select = 0; select < line_selects; ++select) {
        double tau = p.tau_select_ps[size_t(select)];
        if (!(tau > 0) || (select > 0 && !(tau > p.tau_select_ps[size_t(select) - 1])))
            fail(line_path + ": the line's tau must be positive and rise with the load select");
    }

    // Sign decision's arming point, ahead of ref_clk
    std::string arming_path = options.get("arming");
    p.sign_arm_ps = figure(read_figures(arming_path), "sign_arm_ps", arming_path);

    // Sign balance and polarity when the tdc bench gives them, the one never without the other
    if (first_delays.count("sign_balance") != first_delays.count("sign_polarity"))
        fail(first_path + ": a sign balance point needs its polarity, and a polarity its balance point");
    if (first_delays.count("sign_balance")) {
        double polarity = first_delays["sign_polarity"];
        if (polarity != 1 && polarity != -1) fail(first_path + ": sign_polarity must be 1 or -1");
        p.sign_balance_ps = first_delays["sign_balance"] * 1e12;
        p.sign_polarity = int(polarity);
    } else {
        p.sign_balance_ps = 0.0;
        p.sign_polarity = 1;
        note("the tdc bench gives no sign balance point, so the model takes 0 ps at polarity 1");
    }
    if (options.has("code-delay-ps"))
        p.code_delay_ps = options.number("code-delay-ps");
    else
        note("no code-to-frequency delay given, so the model takes " + std::to_string(p.code_delay_ps) + " ps");

    // Counter gate, reached through the same drivers as the codes
    if (options.has("counter")) {
        std::string path = options.get("counter");
        p.gate_delay_ps = p.code_delay_ps + figure(read_figures(path), "gate_setup_ps", path);
    } else {
        note("no counter gate delay given, so the model takes " + std::to_string(p.gate_delay_ps) + " ps");
    }

    // Noise figures, estimates from the noise bench
    if (options.has("noise")) {
        std::string path = options.get("noise");
        auto noise = read_figures(path);
        p.dco_white_pn_dbc = figure(noise, "dco_white_pn_1mhz_dbc", path);
        p.dco_flicker_corner_hz = figure(noise, "dco_flicker_corner_hz", path);
        p.ref_buffer_jitter_fs = figure(noise, "ref_buffer_jitter_fs", path);
        p.aperture_jitter_fs = figure(noise, "aperture_jitter_fs", path);
        p.tdc_jitter_fs = figure(noise, "tdc_jitter_fs", path);
        if (noise.count("noise_freq_ghz")) p.dco_pn_carrier_hz = figure(noise, "noise_freq_ghz", path) * 1e9;
        if (p.dco_flicker_corner_hz < 0 || p.ref_buffer_jitter_fs < 0 || p.aperture_jitter_fs < 0 || p.tdc_jitter_fs < 0)
            fail(path + ": a noise figure is negative");
    } else {
        note("no noise figures given, so noise runs and jitter will refuse to run");
    }

    p.check();
    p.save(options.get("out"));

    // Report the fitted figures
    double lsb = (p.window_ps(63) - p.window_ps(0)) / 63.0;
    print("tau_ps", p.tau_ps(p.transfer_select));
    print("transfer_select", p.transfer_select, "%.0f");
    for (int select = 0; select < line_selects; ++select)
        print("tau_select" + std::to_string(select) + "_ps", p.tau_ps(select));
    print("tau_line_ratio", p.tau_ps(p.transfer_select) / p.tau_select_ps[size_t(p.transfer_select)]);
    print("warm_line_select", p.warm_line_select(), "%.0f");
    print("window_trim0_ps", p.window_ps(0));
    print("window_lsb_ps", lsb);
    print("ctl_delay_ps", p.ctl_delay_ps);
    for (int k = 1; k < 4; ++k) print("dither_offset" + std::to_string(k) + "_ps", p.dither_offset_ps[k]);
    print("dither_step_ps", step);
    print("dither_two_steps_tau", 2.0 * step / p.tau_ps(p.transfer_select));
    print("sign_arm_ps", p.sign_arm_ps);
    print("sign_balance_ps", p.sign_balance_ps);
    print("sign_polarity", p.sign_polarity, "%.0f");
    print("dco_points", double(p.dco.size()), "%.0f");
    print("dco_min_hz", p.dco_hz(127, 0), "%.6e");
    print("dco_max_hz", p.dco_hz(0, 1023), "%.6e");
    print("noise_known", p.noise_known() ? 1 : 0, "%.0f");
    return 0;
}

Parameters load_parameters(const Options& options)
{
    return Parameters::load(options.get("params"));
}

// Replace one band's DCO points with the loop deck's free-running line
std::vector<DcoPoint> take_deck_line(Parameters& p, int band, const std::string& path)
{
    std::vector<DcoPoint> kept, line;
    for (const auto& point : p.dco)
        if (point.band != band) kept.push_back(point);
    for (const auto& row : read_rows(path, 2)) {
        double fine = to_number(row[0], path), hz = to_number(row[1], path);
        if (fine != std::floor(fine) || fine < 0 || fine > 1023 || hz <= 0) fail(path + ": code or frequency out of range");
        for (const auto& point : line)
            if (point.fine == int(fine)) fail(path + ": fine code " + row[0] + " given twice");
        line.push_back({band, int(fine), hz});
    }
    kept.insert(kept.end(), line.begin(), line.end());
    p.dco = kept;
    p.check();
    return line;
}

// Write the control's registers as the harness's warm start
WarmStart read_warm_start(LoopModel& model, int n)
{
    WarmStart settled;
    settled.n = n;
    settled.band = model.read_register(BAND);
    settled.fine = model.read_register(FINE);
    settled.integrator = model.read_register(INTEGRATOR);
    settled.trim = model.read_register(TRIM);
    settled.period = model.read_register(PERIOD);
    settled.target = model.read_register(TARGET);
    settled.gain = model.read_register(GAIN);
    settled.loop = model.read_register(LOOP) & 0x1f;
    if (LoopModel::has_dither_port()) settled.dither = model.read_register(DITHER) & 0xff;
    settled.line = model.read_register(LINE) & 0x3;
    return settled;
}

// Phase-step response from a warm start
int step(const Options& options)
{
    Parameters p = load_parameters(options);
    int cycles = options.integer("cycles", 28);
    if (cycles < 1) fail("--cycles must be positive");
    WarmStart start = options.has("hex") ? WarmStart::load_hex(options.get("hex"))
                                         : warm_codes(p, options.integer("n", 16));

    // Take the band's line from the loop deck's own free-running DCO where given
    if (options.has("deck")) take_deck_line(p, start.band, options.get("deck"));
    LoopModel model(p, uint64_t(options.integer("seed", 1)));
    model.set_noise(options.flag("noise", false));
    model.warm_start(start);
    model.set_start_phase(options.number("start-ps", 20.0));
    model.knobs().hold_fine = options.flag("hold-fine", false);
    model.run(cycles);

    int locked_cycle = -1;
    for (const auto& row : model.trace())
        if (row.locked && locked_cycle < 0) locked_cycle = int(row.cycle) + 1;
    print("n", start.n, "%.0f");
    print("band", start.band, "%.0f");
    print("fine_start", start.fine, "%.0f");
    print("trim", start.trim, "%.0f");
    print("line", start.line, "%.0f");
    print("locked_cycle", locked_cycle, "%.0f");
    print("locked_end", model.trace().back().locked ? 1 : 0, "%.0f");
    char name[64];
    for (const auto& row : model.trace()) {
        std::snprintf(name, sizeof name, "phase_cycle%02ld_ps", row.cycle + 1);
        print(name, row.phase_ps, "%.3f");
    }
    for (const auto& row : model.trace()) {
        std::snprintf(name, sizeof name, "code_cycle%02ld", row.cycle + 1);
        std::printf("%s = %d  # fine %d k %d sign %d locked %d state %d\n", name, row.q, row.fine, row.k,
                    row.sign ? 1 : 0, row.locked ? 1 : 0, row.state);
    }

    // Write the settled state as the harness's warm start
    if (options.has("out")) {
        WarmStart settled = read_warm_start(model, start.n);
        settled.save_hex(options.get("out"));
        print("settled_fine", settled.fine, "%.0f");
        print("settled_phase_ps", model.trace().back().phase_ps, "%.3f");
    }
    return 0;
}

// LOOP's select for a run, --loop-select or else the control's own after reset
int loop_select(LoopModel& model, const Options& options)
{
    int reset = model.read_register(LOOP) & 0xf;
    int select = options.integer("loop-select", reset);
    if (select < 0 || select > 15) fail("--loop-select takes 0 to 15");
    return select;
}

// Write LOOP's select ahead of a cold start when asked, keeping its dither enable
int write_loop_select(LoopModel& model, const Options& options)
{
    int select = loop_select(model, options);
    if (!options.has("loop-select")) return select;
    model.write_register(LOOP, uint16_t((model.read_register(LOOP) & ~0xf) | select));
    model.clock_control(1);
    if ((model.read_register(LOOP) & 0xf) != select) fail("LOOP does not take select " + std::to_string(select));
    return select;
}

// Ask for a cold start and refuse if the control can't run one
void cold_start(LoopModel& model, int n)
{
    model.write_register(CTRL, uint16_t((n & 0x1f) << 4 | 0x1));
    model.run(8);
    if (model.state() == 0)
        fail("the control does not run a cold start at N = " + std::to_string(n) +
             " (the sequencer stays idle), so this case can't be judged");
}

// Run until LOCKED rises, giving its cycle, or -1 after limit cycles
long run_to_lock(LoopModel& model, long limit)
{
    while (model.cycle() < limit) {
        model.run(1);
        if (model.trace().back().locked) return model.cycle();
    }
    return -1;
}

// Write every cycle of a cold start
void write_cold_trace(const std::string& path, const std::vector<CycleTrace>& rows)
{
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file) fail("cannot write " + path);
    std::fprintf(file, "# cycle state phase_ps q k sign sign_seen band fine trim count locked dco_hz line\n");
    for (const auto& row : rows)
        std::fprintf(file, "%ld %d %.3f %d %d %d %d %d %d %d %d %d %.6e %d\n", row.cycle, row.state, row.phase_ps, row.q,
                     row.k, row.sign ? 1 : 0, row.sign_seen ? 1 : 0, row.band, row.fine, row.trim, row.count,
                     row.locked ? 1 : 0, row.dco_hz, row.line);
    if (std::fclose(file) != 0) fail("cannot finish " + path);
}

// Worst cold-start lock time over N and start phase
int cold(const Options& options)
{
    Parameters p = load_parameters(options);
    int limit = options.integer("max-cycles", 5000);
    int low = options.integer("n-low", 12), high = options.integer("n-high", 24);
    int phases = options.integer("phases", 8);
    int first_seed = options.integer("seed", 1000);
    bool count_failures = options.flag("count-failures", false);
    if (phases < 1) fail("--phases must be at least 1");

    // Give every N its own seeds, the first 16 as the eight-phase runs always took them
    int seed_stride = std::max(16, phases);
    std::vector<double> times;
    std::vector<std::pair<int, int>> cases;
    std::vector<int> lines;
    int select = -1, starts = 0, failed = 0;
    for (int n = low; n <= high; ++n) {
        for (int phase = 0; phase < phases; ++phase) {
            LoopModel model(p, uint64_t(first_seed + n * seed_stride + phase));
            select = write_loop_select(model, options);
            model.set_noise(options.flag("noise", p.noise_known()));
            model.set_start_phase(phase * 1e12 / (n * p.reference_hz) / phases);
            cold_start(model, n);
            ++starts;
            long locked = run_to_lock(model, limit);
            if (locked < 0) {
                int status = model.read_register(STATUS);
                if (options.has("trace")) write_cold_trace(options.get("trace"), model.trace());
                std::string what = "N = " + std::to_string(n) + ", start phase " + std::to_string(phase) + ", seed " +
                                   std::to_string(first_seed + n * seed_stride + phase) + " did not lock in " +
                                   std::to_string(limit) + " cycles (STATUS " + std::to_string(status) + ")";
                if (!count_failures) fail(what);
                std::fprintf(stderr, "cold: failed start: %s\n", what.c_str());
                ++failed;
                continue;
            }
            // Take the line select that the control chose, as LINE reads and as the plant ran it
            int line = model.read_register(LINE) & 0x3;
            if (model.trace().back().line != line)
                fail("N = " + std::to_string(n) + ", start phase " + std::to_string(phase) + ": LINE reads " +
                     std::to_string(line) + " but the line ran at select " + std::to_string(model.trace().back().line));
            times.push_back(locked / p.reference_hz * 1e6);
            cases.emplace_back(n, phase);
            lines.push_back(line);
            std::fprintf(stderr, "cold: N = %d, phase %d/%d, locked after %ld cycles (%.3f us), line select %d, tau %.2f ps\n",
                         n, phase, phases, locked, times.back(), line, p.tau_ps(line));
        }
    }
    print("cold_starts", starts, "%.0f");
    print("cold_starts_failed", failed, "%.0f");
    if (times.empty()) fail("no cold start locked");
    size_t worst = index_of_greatest(times);
    print("lock_time_us", times[worst]);
    print("lock_time_worst_n", cases[worst].first, "%.0f");
    print("lock_time_worst_phase", cases[worst].second, "%.0f");
    std::vector<double> taus;
    for (int line : lines) taus.push_back(p.tau_ps(line));
    print("line_select_min", *std::min_element(lines.begin(), lines.end()), "%.0f");
    print("line_select_max", *std::max_element(lines.begin(), lines.end()), "%.0f");
    print("tau_selected_min_ps", least(taus));
    print("tau_selected_max_ps", greatest(taus));
    print("loop_select", select, "%.0f");
    return 0;
}

// Settled state of a noiseless cold start, as the harness's warm start
int settle(const Options& options)
{
    Parameters p = load_parameters(options);
    int n = options.integer("n", 16);
    int limit = options.integer("max-cycles", 5000);
    int after = options.integer("after", 4400);
    int mean_cycles = options.integer("mean-cycles", 1024);
    if (after < 1) fail("--after must be positive");
    if (mean_cycles < 1 || mean_cycles > after) fail("--mean-cycles must lie within 1 to --after");
    LoopModel model(p, uint64_t(options.integer("seed", 1)));
    model.set_noise(false);
    model.set_start_phase(0.0);
    cold_start(model, n);

    // Run to LOCKED
    long locked = run_to_lock(model, limit);
    if (locked < 0 && options.has("trace")) write_cold_trace(options.get("trace"), model.trace());
    if (locked < 0)
        fail("the cold start at N = " + std::to_string(n) + " did not lock in " + std::to_string(limit) +
             " cycles (STATUS " + std::to_string(model.read_register(STATUS)) + ")");
    note("cold start at N = " + std::to_string(n) + " locked after " + std::to_string(locked) + " cycles");

    // Hold lock through the background alignment
    std::vector<CycleTrace> start_rows;
    if (options.has("trace")) start_rows = model.trace();
    model.clear_trace();
    model.run(after);
    if (options.has("trace")) {
        start_rows.insert(start_rows.end(), model.trace().begin(), model.trace().end());
        write_cold_trace(options.get("trace"), start_rows);
    }
    for (const auto& row : model.trace())
        if (!row.locked) fail("lock was lost " + std::to_string(row.cycle - locked) + " cycles after LOCKED rose");
    int status = model.read_register(STATUS);
    if (!(status & 0x1) || (status & 0x4)) fail("STATUS " + std::to_string(status) + " after settling: not locked, or lol set");

    WarmStart settled = read_warm_start(model, n);
    if (!(settled.loop & 0x10)) fail("the settled control has its dither off");
    settled.save_hex(options.get("out"));

    // Report the settled registers, the largest phase and the mean phase of the last cycles
    double last_phase = 0;
    for (const auto& row : model.trace()) last_phase = std::max(last_phase, std::fabs(row.phase_ps));
    double mean_phase = 0;
    for (auto row = model.trace().end() - mean_cycles; row != model.trace().end(); ++row) mean_phase += row->phase_ps;
    mean_phase /= mean_cycles;
    print("n", n, "%.0f");
    print("locked_cycle", double(locked), "%.0f");
    print("settle_cycles", after, "%.0f");
    print("band", settled.band, "%.0f");
    print("fine", settled.fine, "%.0f");
    print("integrator", settled.integrator, "%.0f");
    print("trim", settled.trim, "%.0f");
    print("period", settled.period, "%.0f");
    print("target", settled.target, "%.0f");
    print("gain", settled.gain, "%.0f");
    print("loop", settled.loop, "%.0f");
    print("dither", settled.dither, "%.0f");
    print("line", settled.line, "%.0f");
    print("settled_phase_ps", model.trace().back().phase_ps, "%.3f");
    print("settled_phase_max_ps", last_phase, "%.3f");
    print("settled_phase_mean_ps", mean_phase, "%.3f");
    print("mean_cycles", mean_cycles, "%.0f");
    return 0;
}

// Fine code, integrator and gain from the loop deck's own line
//   The exact code comes from the line as the model interpolates it, so the
//   model's held code matches the deck's, and K from the least-squares slope.
int retune(const Options& options)
{
    Parameters p = load_parameters(options);
    int n = options.integer("n", 16);
    WarmStart start = WarmStart::load_hex(options.get("hex"));
    if (start.n != n) fail("the warm start is for N = " + std::to_string(start.n) + ", not " + std::to_string(n));
    std::vector<DcoPoint> line = take_deck_line(p, start.band, options.get("deck"));
    if (line.size() < 2) fail(options.get("deck") + ": the line needs at least two codes");

    // Slope of the line
    double mean_fine = 0, mean_hz = 0;
    for (const auto& point : line) {
        mean_fine += point.fine;
        mean_hz += point.hz;
    }
    mean_fine /= line.size();
    mean_hz /= line.size();
    double sum_xy = 0, sum_xx = 0;
    for (const auto& point : line) {
        sum_xy += (point.fine - mean_fine) * (point.hz - mean_hz);
        sum_xx += (point.fine - mean_fine) * (point.fine - mean_fine);
    }
    double slope = sum_xy / sum_xx;
    if (!(slope > 0)) fail("the deck's line does not rise with the fine code");

    // Exact code for N f_ref by bisection, within 32 codes of the measured span
    auto [lowest, highest] = std::minmax_element(line.begin(), line.end(),
                                                 [](const DcoPoint& a, const DcoPoint& b) { return a.fine < b.fine; });
    double low = std::max(0, lowest->fine - 32), high = std::min(1023, highest->fine + 32);
    double target_hz = n * p.reference_hz;
    if (p.dco_hz(start.band, low) > target_hz || p.dco_hz(start.band, high) < target_hz)
        fail("N f_ref lies more than 32 codes outside the deck's line on band " + std::to_string(start.band));
    for (int i = 0; i < 60; ++i) {
        double middle = 0.5 * (low + high);
        (p.dco_hz(start.band, middle) < target_hz ? low : high) = middle;
    }
    double fine_exact = 0.5 * (low + high);

    WarmStart retuned = start;
    retuned.fine = int(std::lround(fine_exact));
    retuned.integrator = int(std::lround(fine_exact * 64.0));
    retuned.gain = int(std::lround(slope / p.reference_hz * 65536.0));
    if (retuned.gain < 1 || retuned.gain > 0xffff) fail("K outside its register");
    retuned.save_hex(options.get("out"));

    print("fine_exact", fine_exact, "%.4f");
    print("fine", retuned.fine, "%.0f");
    print("integrator", retuned.integrator, "%.0f");
    print("gain", retuned.gain, "%.0f");
    print("settled_fine", start.fine, "%.0f");
    print("settled_gain", start.gain, "%.0f");
    print("deck_gain_hz_per_code", slope, "%.6e");
    print("deck_freq_at_fine_hz", p.dco_hz(start.band, retuned.fine), "%.6e");
    print("line", start.line, "%.0f");
    print("tau_ps", p.tau_ps(start.line));
    return 0;
}

// Calibration failure where no trim code centres q*
int calfail(const Options& options)
{
    Parameters p = load_parameters(options);
    int n = options.integer("n", 16);
    int limit = options.integer("max-cycles", 5000);
    LoopModel model(p, 7);

    // Hold d at trim 0 with the aligned DCO edge 8% of a period into the window,
    // at the low end of the span of q
    double period = 1e12 / (n * p.reference_hz);
    double opening = p.window_ps(0);
    double offset = std::fmod(-opening - 0.08 * period, period);
    write_loop_select(model, options);
    model.knobs().trim_stuck = true;
    model.knobs().window_offset_ps = offset;
    model.set_noise(options.flag("noise", p.noise_known()));
    cold_start(model, n);

    bool ever_locked = false;
    int status = 0, stopped_for = 0, last_state = -1;
    while (model.cycle() < limit) {
        model.run(1);
        ever_locked = ever_locked || model.trace().back().locked;
        status = model.read_register(STATUS);
        int state = (status >> 4) & 0xf;
        stopped_for = state == last_state ? stopped_for + 1 : 0;
        last_state = state;
        if ((status & 0x2) && stopped_for >= 64) break;
    }
    bool flagged = (status & 0x2) && !ever_locked && stopped_for >= 64;
    print("calibration_failure_flagged", flagged ? 1 : 0, "%.0f");
    print("calibration_failure_status", status, "%.0f");
    print("calibration_failure_cycle", double(model.cycle()), "%.0f");
    return 0;
}

// Refuse a run whose loop lost lock, since its records hold a restart
void require_lock(LoopModel& model, const std::string& label)
{
    int status = model.read_register(STATUS);
    if (!(status & 0x1) || (status & 0x4))
        fail(label + ": the loop lost lock during the run (STATUS " + std::to_string(status) + ")");
}

// Jitter transfer from sinusoidal reference phase modulation
//   Each tone's complex transfer is averaged over records until the standard
//   error of its gain falls below the limit, and the sweep stops at the first
//   tone below -3 dB, the last that the bandwidth uses.
int bandwidth(const Options& options)
{
    Parameters p = load_parameters(options);
    bool noise = options.flag("noise", true);
    int low = options.integer("n-low", 12), high = options.integer("n-high", 24);
    int record = options.integer("record", 8192);
    int settle = options.integer("settle", 600);
    double tau = p.tau_ps(p.warm_line_select());
    double amplitude = options.number("amplitude-ps", 0.2 * tau);
    double se_limit = options.number("se-db", 0.09);
    int min_records = options.integer("min-records", 16);
    int max_records = options.integer("max-records", 4000);
    if (amplitude <= 0 || amplitude >= tau / 2.0) fail("the modulation must lie between 0 and tau/2");
    if (record < 256 || settle < 0) fail("--record must be at least 256 and --settle not negative");
    if (!(se_limit > 0) || min_records < 2 || max_records < min_records)
        fail("--se-db must be positive and 2 <= --min-records <= --max-records");
    if (low < 12 || high > 24 || low > high) fail("N must lie within 12 to 24");
    const double targets_mhz[] = {0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0, 16.0, 24.0};

    struct Case {
        int n;
        int half;
        Response result;
    };
    std::vector<Case> cases;
    std::vector<std::string> unmeasured;
    double se_max = 0;
    long records_total = 0;
    int select = -1;

    // Write every cycle for inspection when asked
    FILE* trace_file = nullptr;
    if (options.has("trace")) {
        trace_file = std::fopen(options.get("trace").c_str(), "w");
        if (!trace_file) fail("cannot write " + options.get("trace"));
        std::fprintf(trace_file, "# n half modulation_hz cycle reference_ps output_ps q k fine state locked\n");
    }
    for (int n = low; n <= high; ++n) {
        for (int half = 0; half < 2; ++half) {
            WarmStart start = warm_codes(p, n);
            if (options.has("dither-codes")) start.dither = int(std::lround(16.0 * options.number("dither-codes")));

            // Move q* to a whole or half-integer code, and the sign balance point with it,
            // because the background alignment would otherwise pull q* back to the balance point
            double natural = double(start.target) / target_steps_per_code;
            double chosen = half ? std::floor(natural) + 0.5 : std::round(natural);
            Parameters shifted = p;
            shifted.sign_balance_ps += (chosen - natural) * p.tau_ps(start.line);
            start.target = int(std::lround(target_steps_per_code * chosen));
            LoopModel model(shifted, uint64_t(2000 + n * 2 + half));
            select = loop_select(model, options);
            start.loop = (start.loop & ~0xf) | select;
            model.set_noise(noise);
            model.warm_start(start);
            model.set_start_phase(0.0);
            model.run(1500);
            std::string label = "N = " + std::to_string(n) + (half ? ", q* half-integer" : ", q* whole");
            require_lock(model, label + ", before the first tone");

            std::vector<double> frequencies, gains, errors;
            for (double target : targets_mhz) {
                int bins = std::max(1, int(std::lround(target * 1e6 / p.reference_hz * record)));
                double hz = bins * p.reference_hz / record;
                model.set_modulation(amplitude, hz);
                model.run(settle);

                // Average whole records, each holding whole modulation periods
                std::vector<std::complex<double>> transfers;
                AveragedTransfer averaged{};
                for (;;) {
                    model.clear_trace();
                    model.run(record);
                    std::vector<double> output, input;
                    for (const auto& row : model.trace()) {
                        output.push_back(row.output_ps);
                        input.push_back(row.ref_ps - row.cycle * 1e12 / p.reference_hz);
                        if (trace_file)
                            std::fprintf(trace_file, "%d %d %.6g %ld %.4f %.4f %d %d %d %d %d\n", n, half, hz, row.cycle,
                                         input.back(), row.output_ps, row.q, row.k, row.fine, row.state,
                                         row.locked ? 1 : 0);
                    }
                    require_lock(model, label + ", " + std::to_string(hz / 1e6) + " MHz, record " +
                                            std::to_string(transfers.size() + 1));
                    transfers.push_back(tone(output, double(bins) / record) / tone(input, double(bins) / record));
                    if (int(transfers.size()) < min_records) continue;
                    averaged = average_transfer(transfers);
                    if (averaged.se_db < se_limit) break;
                    if (int(transfers.size()) >= max_records)
                        fail(label + ", " + std::to_string(hz / 1e6) + " MHz: the standard error is still " +
                             std::to_string(averaged.se_db) + " dB after " + std::to_string(max_records) + " records");
                }
                records_total += long(transfers.size());
                se_max = std::max(se_max, averaged.se_db);
                frequencies.push_back(hz);
                gains.push_back(averaged.gain_db);
                errors.push_back(averaged.se_db);
                std::fprintf(stderr, "bandwidth: %s, %.3f MHz, %.3f dB, standard error %.3f dB over %zu records\n",
                             label.c_str(), hz / 1e6, averaged.gain_db, averaged.se_db, transfers.size());
                if (averaged.gain_db < -3.0) break;
            }
            model.set_modulation(0.0, 0.0);

            try {
                cases.push_back({n, half, response(frequencies, gains, errors)});
            } catch (const ModelError& error) {
                std::fprintf(stderr, "bandwidth: %s: no -3 dB bandwidth, %s\n", label.c_str(), error.what());
                unmeasured.push_back(label);
                continue;
            }
            const Response& result = cases.back().result;
            std::fprintf(stderr, "bandwidth: %s: %.3f +- %.3f MHz, peaking %.3f +- %.3f dB\n", label.c_str(),
                         result.bandwidth_hz / 1e6, result.bandwidth_se_hz / 1e6, result.peaking_db,
                         result.peaking_se_db);
        }
    }
    if (trace_file) std::fclose(trace_file);

    // Refuse the figures when any case gave no bandwidth
    if (!unmeasured.empty()) {
        std::string list;
        for (const auto& label : unmeasured) list += (list.empty() ? "" : "; ") + label;
        fail("no -3 dB bandwidth for " + std::to_string(unmeasured.size()) + " cases (" + list + ")");
    }

    // Report the worst cases with their standard errors
    std::vector<double> bandwidths, peakings;
    for (const auto& item : cases) {
        bandwidths.push_back(item.result.bandwidth_hz);
        peakings.push_back(item.result.peaking_db);
    }
    std::string suffix = noise ? "" : "_noiseless";
    auto report = [&](const std::string& name, const Case& item, double value, double se, const char* unit) {
        print(name + "_" + unit + suffix, value);
        print(name + "_se_" + unit + suffix, se);
        print(name + "_n" + suffix, item.n, "%.0f");
        print(name + "_half" + suffix, item.half, "%.0f");
    };
    const Case& narrowest = cases[index_of_least(bandwidths)];
    const Case& widest = cases[index_of_greatest(bandwidths)];
    const Case& peaked = cases[index_of_greatest(peakings)];
    report("bandwidth_min", narrowest, narrowest.result.bandwidth_hz / 1e6, narrowest.result.bandwidth_se_hz / 1e6, "mhz");
    report("bandwidth_max", widest, widest.result.bandwidth_hz / 1e6, widest.result.bandwidth_se_hz / 1e6, "mhz");
    report("peaking_max", peaked, peaked.result.peaking_db, peaked.result.peaking_se_db, "db");
    print("tone_se_max_db" + suffix, se_max);
    print("bandwidth_cases", double(cases.size()), "%.0f");
    print("tone_records", double(records_total), "%.0f");
    print("modulation_ps", amplitude);
    print("loop_select", select, "%.0f");
    return 0;
}

// Output phase of a locked loop from a warm start, one sample a reference cycle
std::vector<double> locked_phase(const Parameters& p, int n, int select, uint64_t seed, bool noise, int record)
{
    LoopModel model(p, seed);
    WarmStart start = warm_codes(p, n);
    start.loop = (start.loop & ~0xf) | select;
    model.set_noise(noise);
    model.warm_start(start);
    model.set_start_phase(0.0);
    model.run(4000);
    model.clear_trace();
    model.run(record);
    std::vector<double> output;
    for (const auto& row : model.trace()) output.push_back(row.output_ps);
    require_lock(model, "N = " + std::to_string(n) + (noise ? ", seed " + std::to_string(seed) : ", noiseless"));
    return output;
}

// One column of a phase noise file, the record that gave a printed figure
struct SpectrumColumn {
    std::string name;
    int seed;
    Spectrum spectrum;
};

// Write the phase noise of each case as L(f) in dBc/Hz, one row a log-spaced bin
void write_spectrum(FILE* file, const std::vector<SpectrumColumn>& columns, int n, double carrier)
{
    std::fprintf(file, "# frequency_hz width_hz");
    for (const auto& column : columns) std::fprintf(file, " %s_dbc_hz", column.name.c_str());
    std::fprintf(file, "\n# n = %d\n# carrier_hz = %.6e\n", n, carrier);
    for (const auto& column : columns) std::fprintf(file, "# %s_seed = %d\n", column.name.c_str(), column.seed);
    const Spectrum& axis = columns.front().spectrum;
    for (size_t i = 0; i < axis.density.size(); ++i) {
        std::fprintf(file, "%.6e %.6e", axis.frequency_hz[i], axis.width_hz[i]);
        for (const auto& column : columns) {
            if (column.spectrum.frequency_hz.size() != axis.frequency_hz.size() ||
                column.spectrum.frequency_hz[i] != axis.frequency_hz[i])
                fail("the phase noise spectra do not share their bins");
            std::fprintf(file, " %.4f", phase_noise_dbc(column.spectrum.density[i], carrier));
        }
        std::fprintf(file, "\n");
    }
}

// Random jitter at 6.0 GHz over fixed seeds, and the same run without noise
int jitter(const Options& options)
{
    Parameters p = load_parameters(options);
    int n = options.integer("n", 24);
    int record = options.integer("record", 1 << 17);
    int first_seed = options.integer("seed", 3000);
    int seeds = options.integer("seeds", 8);
    bool noiseless = options.flag("noiseless", true);
    if (seeds < 0 || (seeds == 0 && !noiseless)) fail("--seeds must be positive, or 0 with the noiseless run");
    if (seeds > 0 && !p.noise_known())
        fail("the parameters hold no noise figures from the noise bench, so no random jitter can be estimated");
    LoopModel probe(p, 1);
    int select = loop_select(probe, options);
    double carrier = n * p.reference_hz;

    // Open the phase noise file first, so a path that can't be written stops the run at once
    FILE* spectrum_file = nullptr;
    if (options.has("spectrum")) {
        spectrum_file = std::fopen(options.get("spectrum").c_str(), "w");
        if (!spectrum_file) fail("cannot write " + options.get("spectrum"));
    }
    std::vector<SpectrumColumn> columns;

    // Split the sources, the DCO alone and the detector alone
    Parameters dco_only = p, detector_only = p;
    dco_only.ref_buffer_jitter_fs = dco_only.aperture_jitter_fs = dco_only.tdc_jitter_fs = 0.0;
    detector_only.dco_white_pn_dbc = -400.0;
    detector_only.dco_flicker_corner_hz = 0.0;

    // Integrate each seed's output phase over the band, keeping its spectrum when asked
    auto measure = [&](const Parameters& case_parameters, int seed, bool noise, std::vector<double>& rms,
                       std::vector<Spectrum>& spectra) {
        std::vector<double> output = locked_phase(case_parameters, n, select, seed, noise, record);
        rms.push_back(band_rms(output, p.reference_hz, 1e4, 1e8));
        if (spectrum_file) spectra.push_back(band_spectrum(output, p.reference_hz, 1e4, 1e8));
        return output;
    };
    if (seeds > 0) {
        std::vector<double> totals, dco, detector;
        std::vector<Spectrum> total_spectra, dco_spectra, detector_spectra;
        for (int seed = first_seed; seed < first_seed + seeds; ++seed) {
            measure(p, seed, true, totals, total_spectra);
            measure(dco_only, seed, true, dco, dco_spectra);
            measure(detector_only, seed, true, detector, detector_spectra);
            std::fprintf(stderr, "jitter: seed %d, %.4f ps, DCO alone %.4f ps, detector alone %.4f ps\n", seed,
                         totals.back(), dco.back(), detector.back());
        }
        size_t worst = index_of_greatest(totals);
        print("jitter_rms_ps", totals[worst]);
        print("jitter_worst_seed", first_seed + int(worst), "%.0f");
        print("jitter_carrier_hz", carrier, "%.6e");
        print("jitter_seed_low_ps", least(totals));
        print("jitter_seed_high_ps", greatest(totals));
        print("jitter_seeds", seeds, "%.0f");
        print("jitter_dco_ps", greatest(dco));
        print("jitter_detector_ps", greatest(detector));
        note("the jitter figures are estimates from simulated sensitivities and device noise (noise bench), run in the "
             "model; the DCO and detector figures each keep the TDC quantisation");

        // Take each column from the seed that gave its figure, so the file integrates to the figures printed
        if (spectrum_file) {
            size_t dco_worst = index_of_greatest(dco), detector_worst = index_of_greatest(detector);
            columns.push_back({"every_source", first_seed + int(worst), total_spectra[worst]});
            columns.push_back({"dco_alone", first_seed + int(dco_worst), dco_spectra[dco_worst]});
            columns.push_back({"detector_alone", first_seed + int(detector_worst), detector_spectra[detector_worst]});
        }
    }

    // Deterministic residual and the largest tone below 10 MHz, every noise source off
    if (noiseless) {
        std::vector<double> rms;
        std::vector<Spectrum> spectra;
        std::vector<double> output = measure(p, first_seed, false, rms, spectra);
        PhaseTone largest = largest_tone(output, p.reference_hz, carrier, 10e6);
        print("jitter_noiseless_ps", rms.front());
        print("alignment_tone_dbc", largest.dbc, "%.2f");
        print("alignment_tone_mhz", largest.frequency_hz / 1e6);
        note("the noiseless figures are deterministic: the residual of the quantised, dithered loop and its alignment");
        if (spectrum_file) columns.push_back({"noiseless", first_seed, spectra.front()});
    }
    print("loop_select", select, "%.0f");

    if (spectrum_file) {
        write_spectrum(spectrum_file, columns, n, carrier);
        if (std::fclose(spectrum_file) != 0) fail("cannot finish " + options.get("spectrum"));
        note("wrote the output phase noise of " + std::to_string(columns.size()) + " cases to " + options.get("spectrum"));
    }
    return 0;
}

// Print a merged figure in the format its command uses
void print_merged(const std::string& name, double value)
{
    std::string base = name;
    const std::string suffix = "_noiseless";
    if (base.size() > suffix.size() && base.compare(base.size() - suffix.size(), suffix.size(), suffix) == 0)
        base.resize(base.size() - suffix.size());
    auto ends = [&](const std::string& tail) {
        return base.size() >= tail.size() && base.compare(base.size() - tail.size(), tail.size(), tail) == 0;
    };
    if (base == "cpu_seconds")
        print(name, value, "%.2f");
    else if (ends("_hz"))
        print(name, value, "%.6e");
    else if (ends("_dbc"))
        print(name, value, "%.2f");
    else if (ends("_n") || ends("_half") || ends("_seed") || ends("_seeds") || ends("_cases") || ends("_records") ||
             base == "loop_select")
        print(name, value, "%.0f");
    else
        print(name, value);
}

// Merge the figures of runs that split one command's cases
int merge(const Options& options)
{
    std::vector<FigureRun> runs;
    for (const auto& path : options.all("in")) runs.push_back({path, number_lines(read_figure_lines(path), path)});
    NumberLines merged = merge_figures(runs);
    for (const auto& [name, value] : merged) {
        double own = name == "cpu_seconds" ? double(std::clock()) / CLOCKS_PER_SEC : 0.0;
        print_merged(name, value + own);
    }
    std::fprintf(stderr, "merge: %zu runs\n", runs.size());
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2) fail("usage: rinwin-model fit|step|settle|retune|cold|bandwidth|jitter|calfail|merge --option value ...");
        std::string command = argv[1];
        std::clock_t started = std::clock();
        int status;
        if (command == "fit")
            status = fit(parse(argc, argv, 2, {"corner", "fref", "dco", "delays", "tdc", "dither", "line", "arming",
                                               "noise", "counter", "code-delay-ps", "out"}));
        else if (command == "step")
            status = step(parse(argc, argv, 2, {"params", "hex", "deck", "n", "start-ps", "cycles", "noise", "seed",
                                                "hold-fine", "out"}));
        else if (command == "settle")
            status = settle(parse(argc, argv, 2, {"params", "n", "max-cycles", "after", "mean-cycles", "seed", "out",
                                                  "trace"}));
        else if (command == "retune")
            status = retune(parse(argc, argv, 2, {"params", "hex", "deck", "n", "out"}));
        else if (command == "cold")
            status = cold(parse(argc, argv, 2, {"params", "max-cycles", "n-low", "n-high", "phases", "noise", "trace",
                                                "loop-select", "seed", "count-failures"}));
        else if (command == "calfail")
            status = calfail(parse(argc, argv, 2, {"params", "n", "max-cycles", "noise", "loop-select"}));
        else if (command == "bandwidth")
            status = bandwidth(parse(argc, argv, 2, {"params", "noise", "n-low", "n-high", "record", "settle",
                                                     "amplitude-ps", "se-db", "min-records", "max-records",
                                                     "dither-codes", "loop-select", "trace"}));
        else if (command == "jitter")
            status = jitter(parse(argc, argv, 2, {"params", "n", "record", "seed", "seeds", "noiseless", "loop-select",
                                                  "spectrum"}));
        else if (command == "merge")
            return merge(parse(argc, argv, 2, {"in"}));
        else
            fail("unknown command " + command);
        print("cpu_seconds", double(std::clock() - started) / CLOCKS_PER_SEC, "%.2f");
        return status;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rinwin-model: error: %s\n", error.what());
        return 1;
    }
}
