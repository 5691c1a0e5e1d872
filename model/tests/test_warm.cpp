// Warm-start calculation tests
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace {

std::string tool;
std::string cases;
std::string work;
int checks = 0;
int failures = 0;

struct Result {
    int status = -1;
    std::map<std::string, double> figures;
};

void expect(bool ok, const std::string& what)
{
    ++checks;
    if (!ok) ++failures;
    std::printf("%s  %s\n", ok ? "pass" : "FAIL", what.c_str());
    std::fflush(stdout);
}

// Run the tool and collect its figures
Result run(const std::string& args)
{
    std::printf("   $ rinwin-warm %s\n", args.c_str());
    std::string command = "'" + tool + "' " + args + " 2>/dev/null";
    Result result;
    std::FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return result;
    std::string output;
    char buffer[4096];
    size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0) output.append(buffer, count);
    int raw = pclose(pipe);
    result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        auto equals = line.find(" = ");
        if (equals != std::string::npos) result.figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return result;
}

void near(const Result& result, const std::string& name, double want, double tolerance)
{
    auto found = result.figures.find(name);
    double got = found == result.figures.end() ? NAN : found->second;
    char text[200];
    std::snprintf(text, sizeof text, "%s = %.6g, want %.6g", name.c_str(), got, want);
    expect(result.status == 0 && std::fabs(got - want) <= tolerance, text);
}

std::string file(const std::string& name) { return "'" + cases + "/" + name + "'"; }

} // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_warm TOOL CASES_DIR WORK_DIR\n");
        return 2;
    }
    tool = argv[1];
    cases = argv[2];
    work = argv[3];
    std::filesystem::create_directories(work);
    std::string hex = work + "/warm.hex";

    // Band nearest 4.0 GHz
    std::printf("\n-- band choice\n");
    Result band = run("band --dco " + file("dco_bands.txt") + " --n 16 --fref 250e6");
    near(band, "band", 40, 0);

    // Trim centring the aligned edge
    std::printf("\n-- trim choice\n");
    Result trim = run("trim --delays-low " + file("delays_trim0.txt") + " --delays-high " +
                      file("delays_trim63.txt") + " --n 16 --fref 250e6");
    near(trim, "trim", 13, 0);
    near(trim, "trim_lsb_ps", 8.0, 1e-6);

    // Codes with a known answer
    std::printf("\n-- warm codes\n");
    std::string common = " --tdc " + file("tdc_transfer.txt") + " --n 16 --fref 250e6 --band 40 --trim 13 --out '" + hex + "'";
    Result codes = run("codes --dco " + file("dco_gain.txt") + " --delays " + file("delays.txt") + common);
    near(codes, "fine", 512, 0);
    near(codes, "gain_periods_per_code", 0.0015625, 1e-9);
    near(codes, "tau_ps", 10.0, 1e-6);
    near(codes, "period_codes", 25.0, 1e-6);
    near(codes, "aligned_delay_ps", 130.0, 1e-6);
    near(codes, "target_codes", 14.5, 1e-6);

    // Check the register words in order
    std::ifstream words(hex);
    std::string text, all;
    while (words >> text) all += text + " ";
    expect(all == "0010 0028 0200 8000 000d 0064 003a 0066 0000 ", "warm.hex words: " + all);

    // Take frequency and gain from the loop deck's own runs
    std::printf("\n-- loop deck line\n");
    std::string deck_hex = work + "/warm_deck.hex";
    std::string deck_common = " --tdc " + file("tdc_transfer.txt") + " --n 16 --fref 250e6 --band 40 --trim 13 --out '" +
                              deck_hex + "' --dco " + file("dco_gain.txt") + " --delays " + file("delays.txt");
    Result deck = run("codes" + deck_common + " --deck " + file("deck_line.txt"));
    near(deck, "fine", 517, 0);
    near(deck, "fine_exact", 517.4, 1e-3);
    near(deck, "gain_periods_per_code", 0.002, 1e-9);
    near(deck, "frequency_error_hz", -0.2e6, 1.0);
    near(deck, "drift_ps_per_cycle", 0.2, 1e-3);
    std::ifstream deck_words(deck_hex);
    all.clear();
    while (deck_words >> text) all += text + " ";
    expect(all == "0010 0028 0205 815a 000d 0064 003a 0083 0000 ", "warm.hex words from the deck: " + all);
    Result reversed = run("codes" + deck_common + " --deck " + file("deck_reversed.txt"));
    near(reversed, "fine_exact", 517.4, 1e-3);
    near(reversed, "gain_periods_per_code", 0.002, 1e-9);

    // Refuse broken inputs
    std::printf("\n-- broken inputs\n");
    expect(run("codes --dco " + file("dco_falling.txt") + " --delays " + file("delays.txt") + common).status == 1,
           "a fine code that slows the DCO fails");
    expect(run("codes --dco " + file("dco_garbled.txt") + " --delays " + file("delays.txt") + common).status == 1,
           "a text field fails");
    expect(run("codes --dco " + file("dco_gain.txt") + " --delays " + file("delays_missing.txt") + common).status == 1,
           "a missing window delay fails");
    expect(run("codes --dco " + file("no_such_file.txt") + " --delays " + file("delays.txt") + common).status == 1,
           "a missing file fails");
    expect(run("band --n 16 --fref 250e6").status == 1, "a missing option fails");
    expect(run("codes" + deck_common + " --deck " + file("deck_flat.txt")).status == 1, "a deck line with no gain fails");
    expect(run("codes" + deck_common + " --deck " + file("deck_single.txt")).status == 1, "a one-point deck line fails");
    expect(run("codes" + deck_common + " --deck " + file("deck_garbled.txt")).status == 1, "a garbled deck line fails");

    std::printf("\nwarm: %d checks, %d failed\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
