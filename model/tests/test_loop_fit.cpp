// Loop model fit and command tests
#include "test_loop_check.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <string>
#include <vector>
#include <sstream>
#include <sys/stat.h>
#include <sys/wait.h>

using namespace rinwin;

namespace {

std::string tool, cases, work;

struct Result {
    int status;
    std::map<std::string, double> figures;
};

// Run the tool and read its "name = value" lines
Result run(const std::string& arguments)
{
    std::string command = tool + " " + arguments + " 2> " + work + "/stderr.txt";
    Result result{-1, {}};
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return result;
    char line[512];
    while (std::fgets(line, sizeof line, pipe)) {
        std::istringstream fields(line);
        std::string name, equals;
        double value;
        if (fields >> name >> equals >> value && equals == "=") result.figures[name] = value;
    }
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

// Fit arguments with files replaced, or left out when replaced by ""
std::string fit_arguments(const std::map<std::string, std::string>& replace = {})
{
    std::map<std::string, std::string> files = {
        {"dco", "fit_dco.txt"},         {"tdc", "fit_transfer.txt"},   {"trim0", "fit_trim0.delays"},
        {"trim63", "fit_trim63.delays"}, {"counter", "fit_counter.txt"}, {"noise", "fit_noise.txt"},
        {"dither", "fit_dither.txt"},    {"arming", "fit_arming.txt"},   {"line", "fit_line.txt"}};
    for (const auto& [key, file] : replace) files[key] = file;
    std::string arguments = "fit --corner test";
    for (const auto& [key, file] : files) {
        if (file.empty()) continue;
        if (key == "trim0" || key == "trim63")
            arguments += " --delays " + key.substr(4) + ":" + cases + "/" + file;
        else
            arguments += " --" + key + " " + cases + "/" + file;
    }
    return arguments + " --out " + work + "/params.txt";
}

// Copy the test parameters with the sign decision's balance point moved
std::string params_with_balance(double balance_ps)
{
    std::ifstream in(cases + "/params_ok.txt");
    std::string path = work + "/params_balance.txt";
    std::ofstream out(path);
    std::string line;
    bool replaced = false;
    while (std::getline(in, line)) {
        if (line.rfind("sign_balance_ps = ", 0) == 0) {
            out << "sign_balance_ps = " << balance_ps << "\n";
            replaced = true;
        } else {
            out << line << "\n";
        }
    }
    check::expect(replaced, "the test parameters hold a balance point to move");
    return " --params " + path;
}

// Column names from a table's first line and its numeric rows, or an empty table
struct Table {
    std::vector<std::string> columns;
    std::map<std::string, double> settings;
    std::vector<std::vector<double>> rows;
};

Table read_table(const std::string& path)
{
    Table table;
    std::ifstream in(path);
    std::string line;
    if (!std::getline(in, line) || line.rfind("# ", 0) != 0) return table;
    std::istringstream header(line.substr(2));
    for (std::string name; header >> name;) table.columns.push_back(name);
    while (std::getline(in, line)) {
        std::istringstream fields(line[0] == '#' ? line.substr(1) : line);
        if (line[0] == '#') {
            std::string name, equals;
            double value;
            if (fields >> name >> equals >> value && equals == "=") table.settings[name] = value;
            continue;
        }
        std::vector<double> row;
        for (double value; fields >> value;) row.push_back(value);
        if (row.size() != table.columns.size()) return {};
        table.rows.push_back(row);
    }
    return table;
}

// Jitter in ps of one L(f) column over the file's bins
double integrated_jitter(const Table& table, size_t column, double carrier_hz)
{
    const double pi = 3.14159265358979323846;
    double power = 0;
    for (const auto& row : table.rows) power += 2.0 * std::pow(10.0, row[column] / 10.0) * row[1];
    return std::sqrt(power) / (2.0 * pi * carrier_hz) * 1e12;
}

} // namespace

int main(int argc, char** argv)
{
    if (argc != 4) return 2;
    tool = argv[1];
    cases = argv[2];
    work = argv[3];
    mkdir(work.c_str(), 0755);

    // Fit from the known block figures
    check::section("fit");
    Result fitted = run(fit_arguments());
    check::expect(fitted.status == 0, "fit runs");
    check::near(fitted.figures["tau_ps"], 12.0, 1e-6, "tau from the transfer");
    check::near(fitted.figures["window_trim0_ps"], 450.0, 1e-6, "d at trim 0 from ref_clk");
    check::near(fitted.figures["window_lsb_ps"], 8.0, 1e-6, "trim LSB");
    check::near(fitted.figures["ctl_delay_ps"], 2000.0, 1e-6, "ctl_clk from ref_clk");
    check::near(fitted.figures["dither_step_ps"], 6.1667, 1e-9, "dither step from the dither run");
    check::near(fitted.figures["dither_two_steps_tau"], 2 * 6.1667 / 12.0, 1e-4, "2 delta / tau");
    check::near(fitted.figures["sign_arm_ps"], 31.5, 1e-9, "arming point from the arming run");
    check::near(fitted.figures["noise_known"], 1.0, 0, "noise figures taken");
    check::near(fitted.figures["transfer_select"], 3.0, 0, "transfer's line select");
    check::near(fitted.figures["tau_select3_ps"], 12.0, 1e-6, "tau at the transfer's select is the transfer's");
    check::near(fitted.figures["tau_select0_ps"], 12.0 * 5.5 / 12.0, 1e-4, "tau at select 0 scaled by 5.5 over 12");
    check::near(fitted.figures["tau_select1_ps"], 8.0, 1e-4, "tau at select 1 scaled by 8 over 12");
    check::near(fitted.figures["warm_line_select"], 2.0, 0, "warm start's select, 10 ps nearest 10.58 ps");

    Parameters parameters = Parameters::load(work + "/params.txt");
    check::near(parameters.dco_hz(0, 512), 4.0e9, 1.0, "DCO point kept");
    check::near(parameters.dco_hz(8, 1023), 3.8e9, 1.0, "DCO point kept");
    check::near(parameters.code_edge_ps[0], 21.0, 1e-6, "first edge, on the 1 ps grid");
    check::near(parameters.code_edge_ps[2] - parameters.code_edge_ps[1], 14.0, 1e-6, "even code width kept");
    check::near(parameters.code_edge_ps[3] - parameters.code_edge_ps[2], 10.0, 1e-6, "odd code width kept");
    check::near(parameters.gate_delay_ps, parameters.code_delay_ps + 25.0, 1e-9, "gate delay adds the setup");
    check::near(parameters.dco_white_pn_dbc, -100.0, 0, "white phase noise");
    check::near(parameters.aperture_jitter_fs, 250.0, 0, "aperture jitter");
    check::near(parameters.dco_pn_carrier_hz, 6.01e9, 1.0, "carrier of the phase noise figures");
    check::expect(parameters.dither_offset_ps == std::vector<double>{0.0, 6.125, 12.375, 18.5}, "dither offsets exactly");
    check::expect(parameters.sign_arm_ps == 31.5, "arming point exactly");
    check::expect(parameters.sign_balance_ps == 0.0, "no balance point in the delays gives 0 ps");
    check::expect(parameters.sign_polarity == 1, "and polarity 1");
    check::expect(parameters.tau_select_ps[0] == 5.5 && parameters.tau_select_ps[1] == 8.0 &&
                      parameters.tau_select_ps[2] == 10.0 && parameters.tau_select_ps[3] == 12.0,
                  "line taus exactly");
    check::expect(parameters.transfer_select == 3, "transfer select written");

    // The balance point and polarity ride with the trim-0 delays, the balance in seconds
    Result balanced = run(fit_arguments({{"trim0", "fit_trim0_balance.delays"}}));
    check::expect(balanced.status == 0, "fit with a balance point runs");
    check::near(Parameters::load(work + "/params.txt").sign_balance_ps, -2.5, 1e-9, "balance point taken in ps");
    check::expect(Parameters::load(work + "/params.txt").sign_polarity == 1, "polarity 1 taken");
    check::near(balanced.figures["sign_balance_ps"], -2.5, 1e-9, "balance point printed");
    check::near(balanced.figures["sign_polarity"], 1.0, 0, "polarity 1 printed");
    Result reversed_fit = run(fit_arguments({{"trim0", "fit_trim0_reversed.delays"}}));
    check::expect(reversed_fit.status == 0, "fit with a reversed decision runs");
    check::expect(Parameters::load(work + "/params.txt").sign_polarity == -1, "polarity -1 taken");
    check::near(reversed_fit.figures["sign_polarity"], -1.0, 0, "polarity -1 printed");

    // Broken inputs
    check::section("broken inputs");
    check::expect(run(fit_arguments({{"dco", "no_such_file.txt"}})).status != 0, "missing DCO file fails");
    check::expect(run(fit_arguments({{"dco", "fit_dco_garbled.txt"}})).status != 0, "garbled DCO file fails");
    check::expect(run(fit_arguments({{"tdc", "fit_transfer_falling.txt"}})).status != 0, "falling transfer fails");
    check::expect(run(fit_arguments({{"tdc", "fit_transfer_short.txt"}})).status != 0, "transfer short of 52 fails");
    check::expect(run(fit_arguments({{"trim0", "fit_delays_missing.delays"}})).status != 0, "delays without d fail");
    check::expect(run(fit_arguments({{"trim0", "fit_trim0_no_polarity.delays"}})).status != 0,
                  "a balance point without its polarity fails");
    check::expect(run(fit_arguments({{"trim0", "fit_trim0_polarity_only.delays"}})).status != 0,
                  "a polarity without its balance point fails");
    check::expect(run(fit_arguments({{"trim0", "fit_trim0_polarity_zero.delays"}})).status != 0, "polarity 0 fails");
    check::expect(run(fit_arguments({{"trim0", "fit_trim0_polarity_garbled.delays"}})).status != 0,
                  "a polarity in words fails");
    check::expect(run(fit_arguments({{"noise", "fit_noise_garbled.txt"}})).status != 0, "garbled noise fails");
    check::expect(run(fit_arguments({{"noise", "fit_noise_missing.txt"}})).status != 0, "incomplete noise fails");
    check::expect(run(fit_arguments({{"noise", "fit_noise_text.txt"}})).status != 0, "text for a noise figure fails");
    check::expect(run("fit --corner test --out " + work + "/none.txt").status != 0, "fit without inputs fails");
    check::expect(run(fit_arguments({{"dither", ""}})).status != 0, "fit without the dither run fails");
    check::expect(run(fit_arguments({{"dither", "no_such_file.txt"}})).status != 0, "missing dither file fails");
    check::expect(run(fit_arguments({{"dither", "fit_dither_garbled.txt"}})).status != 0, "garbled dither file fails");
    check::expect(run(fit_arguments({{"dither", "fit_dither_step_missing.txt"}})).status != 0,
                  "dither file without code 2's offset fails");
    check::expect(run(fit_arguments({{"dither", "fit_dither_no_step.txt"}})).status != 0,
                  "dither file without the step fails");
    check::expect(run(fit_arguments({{"dither", "fit_dither_falling.txt"}})).status != 0, "falling dither offsets fail");
    check::expect(run(fit_arguments({{"dither", "fit_dither_step_outside.txt"}})).status != 0,
                  "a step outside the three offsets' steps fails");
    check::expect(run(fit_arguments({{"arming", ""}})).status != 0, "fit without the arming run fails");
    check::expect(run(fit_arguments({{"arming", "no_such_file.txt"}})).status != 0, "missing arming file fails");
    check::expect(run(fit_arguments({{"arming", "fit_arming_garbled.txt"}})).status != 0, "garbled arming file fails");
    check::expect(run(fit_arguments({{"arming", "fit_arming_missing.txt"}})).status != 0,
                  "arming file without the arming point fails");
    check::expect(run(fit_arguments({{"line", ""}})).status != 0, "fit without the line run fails");
    check::expect(run(fit_arguments({{"line", "no_such_file.txt"}})).status != 0, "missing line file fails");
    check::expect(run(fit_arguments({{"line", "fit_line_garbled.txt"}})).status != 0, "garbled line file fails");
    check::expect(run(fit_arguments({{"line", "fit_line_missing.txt"}})).status != 0, "line file without select 2 fails");
    check::expect(run(fit_arguments({{"line", "fit_line_no_select.txt"}})).status != 0,
                  "line file without the transfer's select fails");
    check::expect(run(fit_arguments({{"line", "fit_line_select_four.txt"}})).status != 0, "line select 4 fails");
    check::expect(run(fit_arguments({{"line", "fit_line_select_half.txt"}})).status != 0, "line select 1.5 fails");
    check::expect(run(fit_arguments({{"line", "fit_line_falling.txt"}})).status != 0, "tau falling with the select fails");
    struct stat left;
    std::remove((work + "/params.txt").c_str());
    run(fit_arguments({{"dither", "fit_dither_no_step.txt"}}));
    check::expect(stat((work + "/params.txt").c_str(), &left) != 0, "a refused fit writes no parameters");
    run(fit_arguments({{"line", "fit_line_missing.txt"}}));
    check::expect(stat((work + "/params.txt").c_str(), &left) != 0, "a fit refused for its line file writes no parameters");

    // Warm-start files
    check::section("warm start files");
    WarmStart start = WarmStart::load_hex(cases + "/warm_ok.hex");
    check::expect(start.n == 16 && start.band == 4 && start.fine == 500 && start.integrator == 0x7d00, "codes read");
    check::expect(start.trim == 11 && start.period == 0x53 && start.target == 0xd4 && start.gain == 0x99, "words read");
    check::expect(start.dither == 8 && Control::reset_value(DITHER) == 8, "s left out is the control's reset half code");
    check::expect(start.line == 3 && Control::reset_value(LINE) == 3, "LINE left out is the control's reset select 3");
    start.save_hex(work + "/round.hex");
    WarmStart again = WarmStart::load_hex(work + "/round.hex");
    check::expect(again.fine == start.fine && again.gain == start.gain, "round trip");
    WarmStart lined = start;
    lined.line = 1;
    lined.save_hex(work + "/lined.hex");
    check::expect(WarmStart::load_hex(work + "/lined.hex").line == 1, "LINE of 1 read back");
    lined.line = 4;
    check::model_fails([&] { lined.save_hex(work + "/line_four.hex"); }, "LINE of 4 refused");
    check::model_fails([&] { WarmStart::load_hex(cases + "/warm_line_four.hex"); }, "LINE of 4 in a file refused");
    check::model_fails([&] { WarmStart::load_hex(cases + "/warm_long.hex"); }, "twelve words refused");

    // TARGET holds q* in sixteenths of a code, up to 1023
    WarmStart wide = start;
    wide.target = 1023;
    wide.save_hex(work + "/wide.hex");
    check::expect(WarmStart::load_hex(work + "/wide.hex").target == 1023, "TARGET of 1023 read back");
    wide.target = 1024;
    check::model_fails([&] { wide.save_hex(work + "/too_wide.hex"); }, "TARGET of 1024 refused");
    check::model_fails([&] { WarmStart::load_hex(cases + "/warm_short.hex"); }, "short warm start");
    check::model_fails([&] { WarmStart::load_hex(cases + "/warm_garbled.hex"); }, "garbled warm start");
    check::model_fails([&] { WarmStart::load_hex(cases + "/no_such_file.hex"); }, "missing warm start");

    // Commands that can't judge their case fail and print no figure
    check::section("refusals");
    std::string params = " --params " + cases + "/params_ok.txt";
    Result cold = run("cold" + params + " --n-low 25 --n-high 25 --phases 1");
    check::expect(cold.status != 0 && !cold.figures.count("lock_time_us"), "cold start at N = 25 fails");
    Result calfail = run("calfail" + params + " --n 25");
    check::expect(calfail.status != 0 && !calfail.figures.count("calibration_failure_flagged"),
                  "calibration case at N = 25 fails");
    Result jitter = run("jitter" + params);
    check::expect(jitter.status != 0 && !jitter.figures.count("jitter_rms_ps"), "jitter without noise figures fails");
    Result bandwidth = run("bandwidth" + params + " --n-low 16 --n-high 16");
    check::expect(bandwidth.status != 0 && !bandwidth.figures.count("bandwidth_min_mhz"),
                  "bandwidth with noise but no figures fails");
    check::expect(run("step" + params + " --hex " + cases + "/warm_garbled.hex").status != 0, "step from a garbled start fails");

    check::expect(run("jitter" + params + " --seeds 1").status != 0, "jitter seeds without noise figures fail");
    check::expect(run("jitter" + params + " --seeds 0 --noiseless off").status != 0, "jitter with nothing to run fails");
    check::expect(run("bandwidth" + params + " --noise off --loop-select 16").status != 0, "loop select 16 fails");
    check::expect(run("bandwidth" + params + " --noise off --amplitude-ps 3").status != 0,
                  "modulation of tau/4 fails");

    // Averaged bandwidth and the noiseless jitter figures, with the reset select or a chosen one
    check::section("averaged runs");
    std::string quick = " --noise off --n-low 16 --n-high 16 --min-records 4";
    Result averaged = run("bandwidth" + params + quick + " --out-of-range 1");
    check::expect(averaged.status != 0, "unknown option fails");
    averaged = run("bandwidth" + params + quick);
    check::expect(averaged.status == 0, "noiseless bandwidth at N = 16 runs");
    check::expect(!averaged.figures.count("bandwidth_min_mhz") && averaged.figures.count("bandwidth_min_mhz_noiseless"),
                  "noiseless figures only under their suffix");
    check::expect(averaged.figures["tone_se_max_db_noiseless"] < 0.09, "every tone within its standard error");
    check::expect(averaged.figures["bandwidth_cases"] == 2, "q* whole and half-integer");
    check::expect(averaged.figures["loop_select"] == 0, "the control's reset select");
    check::near(averaged.figures["modulation_ps"], 0.2 * 9.8, 1e-3, "modulation of 0.2 tau at the warm start's select 2");
    Result damped = run("bandwidth" + params + quick + " --loop-select 8");
    check::expect(damped.status == 0 && damped.figures["loop_select"] == 8, "select 8 written");
    check::expect(damped.figures["peaking_max_db_noiseless"] != averaged.figures["peaking_max_db_noiseless"],
                  "and the peaking moves with it");
    Result quiet = run("jitter" + params + " --n 16 --seeds 0");
    check::expect(quiet.status == 0 && quiet.figures.count("jitter_noiseless_ps") && quiet.figures.count("alignment_tone_dbc"),
                  "noiseless jitter runs without noise figures");
    check::expect(!quiet.figures.count("jitter_rms_ps"), "and prints no random jitter");

    // Phase noise of each case, which integrates to the figures printed
    check::section("phase noise file");
    std::string noisy = " --params " + cases + "/params_noise.txt --n 16 --seeds 2 --record 8192";
    std::string spectrum_path = work + "/phase_noise.txt";
    std::remove(spectrum_path.c_str());
    Result plain = run("jitter" + noisy);
    Result with_file = run("jitter" + noisy + " --spectrum " + spectrum_path);
    check::expect(plain.status == 0 && with_file.status == 0, "jitter with noise at N = 16 runs, with and without a file");
    bool same = plain.figures.size() == with_file.figures.size();
    for (const auto& [name, value] : plain.figures)
        if (name != "cpu_seconds") same = same && with_file.figures.count(name) && with_file.figures[name] == value;
    check::expect(same, "the file leaves every printed figure as it was");
    Table noise = read_table(spectrum_path);
    check::expect(noise.columns == std::vector<std::string>{"frequency_hz", "width_hz", "every_source_dbc_hz",
                                                             "dco_alone_dbc_hz", "detector_alone_dbc_hz", "noiseless_dbc_hz"},
                  "header names the frequency, the width and one column a case");
    check::expect(noise.rows.size() > 30, "rows read, each with every column");
    check::near(noise.settings["carrier_hz"], 4e9, 1.0, "carrier N f_ref");
    check::expect(noise.settings["every_source_seed"] == with_file.figures["jitter_worst_seed"] &&
                      noise.settings["noiseless_seed"] == 3000,
                  "every source from the worst seed, noiseless from the first");
    if (noise.rows.size() > 30) {
        bool inside = noise.rows.front()[0] >= 1e4 && noise.rows.back()[0] <= 1e8;
        for (size_t i = 1; i < noise.rows.size(); ++i) inside = inside && noise.rows[i][0] > noise.rows[i - 1][0];
        check::expect(inside, "frequencies rise from 10 kHz to 100 MHz");
        const char* figures[] = {"jitter_rms_ps", "jitter_dco_ps", "jitter_detector_ps", "jitter_noiseless_ps"};
        for (size_t column = 2; column < 6; ++column)
            check::near(integrated_jitter(noise, column, 4e9), with_file.figures[figures[column - 2]], 2e-4,
                        std::string(figures[column - 2]) + " from its column");
    }
    Result only_noiseless = run("jitter --params " + cases + "/params_ok.txt --n 16 --seeds 0 --record 8192 --spectrum " +
                                spectrum_path);
    Table quiet_noise = read_table(spectrum_path);
    check::expect(only_noiseless.status == 0 &&
                      quiet_noise.columns == std::vector<std::string>{"frequency_hz", "width_hz", "noiseless_dbc_hz"},
                  "a noiseless run writes the noiseless column alone");
    Result unwritable = run("jitter" + noisy + " --spectrum " + work + "/no_such_folder/phase_noise.txt");
    check::expect(unwritable.status != 0 && !unwritable.figures.count("jitter_rms_ps"),
                  "a file that can't be written fails before any figure");
    std::remove(spectrum_path.c_str());
    Result garbled = run("jitter --params " + cases + "/params_garbled.txt --seeds 0 --spectrum " + spectrum_path);
    struct stat no_spectrum;
    check::expect(garbled.status != 0 && stat(spectrum_path.c_str(), &no_spectrum) != 0,
                  "garbled parameters fail and write no file");
    Result missing = run("jitter --params " + cases + "/no_such_file.txt --seeds 0 --spectrum " + spectrum_path);
    check::expect(missing.status != 0 && stat(spectrum_path.c_str(), &no_spectrum) != 0,
                  "missing parameters fail and write no file");

    // Split runs merged as one
    check::section("merge");
    run("bandwidth" + params + quick + " > " + work + "/n16.txt");
    run("bandwidth" + params + " --noise off --n-low 15 --n-high 15 --min-records 4 > " + work + "/n15.txt");
    Result both = run("bandwidth" + params + " --noise off --n-low 15 --n-high 16 --min-records 4");
    Result merged = run("merge --in " + work + "/n16.txt --in " + work + "/n15.txt");
    check::expect(merged.status == 0, "merge runs");
    for (const char* name : {"bandwidth_min_mhz_noiseless", "bandwidth_max_mhz_noiseless", "peaking_max_db_noiseless",
                             "peaking_max_n_noiseless", "tone_se_max_db_noiseless", "bandwidth_cases"})
        check::near(merged.figures[name], both.figures[name], 1e-4, std::string(name) + " as one run gives it");
    check::expect(run("merge --in " + work + "/n16.txt --in " + cases + "/figures_garbled.txt").status != 0,
                  "merge with a garbled run fails");
    check::expect(run("merge --in " + work + "/n16.txt --in " + cases + "/params_ok.txt").status != 0,
                  "merge with figures it has no rule for fails");
    check::expect(run("merge").status != 0, "merge of nothing fails");

    // Cold starts lock, and the case with d held off centre stops with CAL_FAIL
    check::section("model cases");
    Result locked = run("cold" + params + " --n-low 15 --n-high 16 --phases 2");
    check::expect(locked.status == 0, "cold starts at N = 15 and 16 lock");
    check::expect(locked.figures["lock_time_us"] > 1.0 && locked.figures["lock_time_us"] < 20.0,
                  "lock time between 1 and 20 us");
    check::expect(locked.figures["lock_time_worst_n"] == 15 || locked.figures["lock_time_worst_n"] == 16,
                  "worst case names its N");
    check::expect(locked.figures.count("line_select_min") && locked.figures.count("line_select_max") &&
                      locked.figures["line_select_min"] <= locked.figures["line_select_max"],
                  "line selects at lock printed");
    const double taus[] = {6.6, 8.5, 9.8, 12.0};
    for (const char* end : {"min", "max"}) {
        int select = int(locked.figures[std::string("line_select_") + end]);
        check::near(locked.figures[std::string("tau_selected_") + end + "_ps"], taus[select & 3], 1e-4,
                    std::string("tau_selected_") + end + "_ps is tau at line_select_" + end);
    }
    // Starts that choose selects 2 and 3, the lower select first and then last
    std::string boundary = " --params " + cases + "/params_line_boundary.txt --noise off --phases 2";
    for (const char* range : {" --n-low 14 --n-high 14", " --n-low 15 --n-high 16"}) {
        Result mixed = run("cold" + boundary + range);
        check::expect(mixed.status == 0, std::string("cold starts on the boundary run,") + range);
        check::expect(mixed.figures["line_select_min"] == 2 && mixed.figures["line_select_max"] == 3,
                      std::string("selects 2 and 3 both reported,") + range);
        check::near(mixed.figures["tau_selected_min_ps"], 10.7 * 11.6 / 13.1, 1e-3, std::string("least tau at select 2,") + range);
        check::near(mixed.figures["tau_selected_max_ps"], 11.6, 1e-3, std::string("greatest tau at select 3,") + range);
    }
    Result failed = run("calfail" + params);
    check::expect(failed.status == 0 && failed.figures["calibration_failure_flagged"] == 1,
                  "calibration failure flagged");
    check::expect((int(failed.figures["calibration_failure_status"]) & 0x3) == 0x2,
                  "STATUS has cal_fail set and locked clear");

    // Step from a warm start prints its start phase
    check::section("step");
    Result step = run("step" + params + " --hex " + cases + "/warm_ok.hex --start-ps -12 --cycles 4 --out " + work + "/settled.hex");
    check::expect(step.status == 0, "step runs");
    check::near(step.figures["phase_cycle01_ps"], -12.0, 1e-3, "first phase is the start");
    check::expect(step.figures.count("phase_cycle04_ps") == 1 && step.figures.count("phase_cycle05_ps") == 0, "one phase a cycle");
    // The deck's line replaces band 4's: 4.0 GHz at fine 500 holds the phase still
    Result deck = run("step" + params + " --hex " + cases + "/warm_ok.hex --deck " + cases +
                      "/deck_line.txt --start-ps 0 --cycles 3 --hold-fine on");
    check::expect(deck.status == 0, "step with the deck's line runs");
    check::near(deck.figures["phase_cycle03_ps"], 0.0, 1e-3, "held code on the deck's line keeps the phase");
    check::expect(run("step" + params + " --hex " + cases + "/warm_ok.hex --deck " + cases + "/deck_garbled.txt").status != 0,
                  "garbled deck line fails");
    WarmStart settled = WarmStart::load_hex(work + "/settled.hex");
    check::expect(settled.n == 16 && settled.period == 0x53, "settled warm start written");

    // Settled state of a cold start, written as a warm start
    check::section("settle");
    Result settle = run("settle" + params + " --n 16 --out " + work + "/cold_settled.hex");
    check::expect(settle.status == 0, "settle runs");
    check::expect(settle.figures["locked_cycle"] > 100 && settle.figures["settle_cycles"] == 4400,
                  "locked after the cold start's steps, then 4,400 cycles more");
    WarmStart cold_settled = WarmStart::load_hex(work + "/cold_settled.hex");
    check::expect(cold_settled.n == 16 && cold_settled.loop == int(settle.figures["loop"]) && (cold_settled.loop & 0x10),
                  "warm start written with the dither enable set");
    check::expect(cold_settled.fine == int(settle.figures["fine"]) && cold_settled.gain == int(settle.figures["gain"]) &&
                      cold_settled.target == int(settle.figures["target"]) &&
                      cold_settled.line == int(settle.figures["line"]),
                  "file and figures agree");
    check::expect(std::fabs(settle.figures["settled_phase_max_ps"]) < 12.0, "settled phase within one code");
    check::expect(settle.figures.count("settled_phase_mean_ps") && settle.figures["mean_cycles"] == 1024,
                  "mean phase over the last 1,024 cycles by default");

    // The alignment carries the locked edge to the sign balance point, so the mean follows it
    auto mean_phase = [&](double balance_ps) {
        Result moved = run("settle" + params_with_balance(balance_ps) + " --n 16 --after 12000 --mean-cycles 2048 --out " +
                           work + "/balance.hex");
        check::expect(moved.status == 0 && moved.figures["mean_cycles"] == 2048, "settle with the balance moved runs");
        return moved.figures.count("settled_phase_mean_ps") ? moved.figures["settled_phase_mean_ps"] : NAN;
    };
    double centred = mean_phase(0.0), late = mean_phase(5.0), early = mean_phase(-5.0);
    check::near(late - centred, 5.0, 1.5, "a balance 5 ps late moves the mean phase 5 ps late");
    check::near(early - centred, -5.0, 1.5, "a balance 5 ps early moves the mean phase 5 ps early");
    check::expect(std::fabs(centred) < 3.0, "a centred balance leaves the mean within a quarter code");

    // A reversed decision pushes the edge away from the balance point until the 30 ps arming
    // point turns the sign, so the loop settles there
    Result reversed_settle = run("settle --params " + cases + "/params_reversed.txt --n 16 --after 12000" +
                                 " --mean-cycles 2048 --out " + work + "/reversed.hex");
    check::expect(reversed_settle.status == 0, "settle with a reversed decision runs");
    check::near(reversed_settle.figures["settled_phase_mean_ps"], -30.0, 3.0,
                "a reversed decision settles at the arming point");
    check::expect(run("settle" + params + " --n 16 --mean-cycles 0 --out " + work + "/none.hex").status != 0,
                  "a mean over no cycles fails");
    check::expect(run("settle" + params + " --n 16 --after 100 --mean-cycles 101 --out " + work + "/none.hex").status != 0,
                  "a mean over more cycles than were run fails");
    Result short_run = run("settle" + params + " --n 16 --max-cycles 200 --out " + work + "/unlocked.hex");
    check::expect(short_run.status != 0 && !short_run.figures.count("fine"), "a cold start that has not locked fails");
    struct stat unlocked_file;
    check::expect(stat((work + "/unlocked.hex").c_str(), &unlocked_file) != 0, "and writes no warm start");
    check::expect(run("settle" + params + " --n 25 --out " + work + "/n25.hex").status != 0, "N = 25 fails");

    // Every cycle of the settled cold start, from the request to the last cycle run
    std::string trace_path = work + "/cold_trace.txt";
    Result traced = run("settle" + params + " --n 16 --after 300 --mean-cycles 100 --out " + work +
                        "/traced.hex --trace " + trace_path);
    Result untraced = run("settle" + params + " --n 16 --after 300 --mean-cycles 100 --out " + work + "/untraced.hex");
    Table trace = read_table(trace_path);
    check::expect(traced.status == 0 && traced.figures["locked_cycle"] == untraced.figures["locked_cycle"] &&
                      traced.figures["settled_phase_mean_ps"] == untraced.figures["settled_phase_mean_ps"],
                  "settle with a trace runs and prints what it prints without one");
    check::expect(trace.columns.size() == 14 && trace.columns[1] == "state" && trace.columns[11] == "locked" &&
                      trace.columns[12] == "dco_hz" && trace.columns[13] == "line",
                  "trace header names its columns");
    long traced_locked = long(traced.figures["locked_cycle"]);
    check::expect(long(trace.rows.size()) == traced_locked + 300, "one row a cycle, to LOCKED and 300 cycles on");
    if (long(trace.rows.size()) == traced_locked + 300) {
        bool consecutive = true;
        long first_locked = -1;
        for (size_t i = 0; i < trace.rows.size(); ++i) {
            consecutive = consecutive && trace.rows[i][0] == double(i);
            if (first_locked < 0 && trace.rows[i][11] == 1) first_locked = long(i);
        }
        check::expect(consecutive, "cycles numbered from the request without a gap");
        check::expect(first_locked == traced_locked - 1, "LOCKED rises on the row of the locked cycle");
        bool searched = false;
        for (const auto& row : trace.rows) searched = searched || row[1] == 4;
        check::expect(searched && trace.rows.back()[1] == 3 && trace.rows.back()[11] == 1,
                      "the trace holds the band search and ends in LOCK");
        check::near(trace.rows.back()[12], 4e9, 4e9 * 1e-3, "DCO at N f_ref when locked");
    }
    Result unlocked_trace = run("settle" + params + " --n 16 --max-cycles 200 --out " + work + "/unlocked.hex --trace " +
                                trace_path);
    Table short_trace = read_table(trace_path);
    bool never_locked = short_trace.rows.size() == 200;
    for (const auto& row : short_trace.rows) never_locked = never_locked && row[11] == 0;
    check::expect(unlocked_trace.status != 0 && never_locked, "a start that did not lock fails and writes its 200 cycles");
    check::expect(run("settle" + params + " --n 16 --out " + work + "/traced.hex --trace " + work +
                      "/no_such_folder/trace.txt").status != 0,
                  "a trace that can't be written fails");

    // Fine code, integrator and gain from the deck's line, the rest kept
    //   4.0 GHz lies at code 504.0 on the line, and 20 MHz over 32 codes is K = 163.84.
    check::section("retune");
    auto retune = [&](const std::string& deck, const std::string& extra = "") {
        return run("retune" + params + " --hex " + cases + "/warm_ok.hex --deck " + cases + "/" + deck + " --out " +
                   work + "/retuned.hex" + extra);
    };
    Result retuned = retune("retune_deck.txt", " --n 16");
    check::expect(retuned.status == 0, "retune runs");
    check::near(retuned.figures["fine_exact"], 504.0, 0.01, "exact code from the deck's line");
    check::near(retuned.figures["deck_gain_hz_per_code"], 625e3, 1.0, "slope of the line");
    WarmStart warm = WarmStart::load_hex(work + "/retuned.hex");
    check::expect(warm.fine == 504 && warm.integrator == 504 * 64, "fine and integrator at the exact code");
    check::expect(warm.gain == 164, "K in sixteen fractional bits of a period a cycle a code");
    check::expect(warm.band == 4 && warm.trim == 11 && warm.period == 0x53 && warm.target == 0xd4 && warm.loop == 0 &&
                      warm.dither == start.dither && warm.line == start.line,
                  "other words kept");
    check::near(retuned.figures["line"], 3.0, 0, "the warm start's line select printed");
    check::near(retuned.figures["tau_ps"], 12.0, 1e-4, "tau at the warm start's select 3");
    Result lined_retune = run("retune" + params + " --hex " + cases + "/warm_line.hex --deck " + cases +
                              "/retune_deck.txt --out " + work + "/retuned_line.hex");
    check::expect(lined_retune.status == 0 && WarmStart::load_hex(work + "/retuned_line.hex").line == 1,
                  "retune keeps a LINE word of 1");
    check::near(lined_retune.figures["tau_ps"], 8.5, 1e-4, "and prints tau at select 1");
    Result reversed = retune("retune_deck_reversed.txt");
    check::near(reversed.figures["fine_exact"], 504.0, 0.01, "codes in falling order give the same code");
    check::expect(int(reversed.figures["gain"]) == 164, "and the same K");
    check::expect(retune("retune_deck_falling.txt").status != 0, "a falling line fails");
    check::expect(retune("retune_deck_far.txt").status != 0, "a line far from N f_ref fails");
    check::expect(retune("deck_garbled.txt").status != 0, "a garbled line fails");
    check::expect(retune("no_such_file.txt").status != 0, "a missing line fails");
    check::expect(retune("retune_deck.txt", " --n 20").status != 0, "a warm start for another N fails");

    return check::finish("loop fit");
}
