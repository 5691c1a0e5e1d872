// Loop model TDC and sign tests
#include "test_loop_check.hpp"

using namespace rinwin;

namespace {

// Run one cycle from a held warm start and return its trace
CycleTrace first_cycle(const Parameters& parameters, double start_ps, double window_offset_ps = 0.0)
{
    LoopModel model(parameters);
    model.warm_start(check::held_start());
    model.knobs().hold_fine = true;
    model.knobs().window_offset_ps = window_offset_ps;
    model.set_start_phase(start_ps);
    model.run(1);
    return model.trace()[0];
}

} // namespace

int main(int argc, char** argv)
{
    if (argc != 2) return 2;
    std::string cases = argv[1];
    Parameters parameters = Parameters::load(cases + "/params_ok.txt");

    // Code table with odd codes 10 ps and even codes 14 ps wide, from 20 ps
    check::section("code table");
    check::expect(parameters.tdc_code(-5.0, 3) == 0, "before the first edge reads 0");
    check::expect(parameters.tdc_code(19.9, 3) == 0, "just before 20 ps reads 0");
    check::expect(parameters.tdc_code(20.1, 3) == 1, "just after 20 ps reads 1");
    check::expect(parameters.tdc_code(29.9, 3) == 1, "code 1 is 10 ps wide");
    check::expect(parameters.tdc_code(30.1, 3) == 2, "code 2 starts at 30 ps");
    check::expect(parameters.tdc_code(43.9, 3) == 2, "code 2 is 14 ps wide");
    check::expect(parameters.tdc_code(44.1, 3) == 3, "code 3 starts at 44 ps");
    check::expect(parameters.tdc_code(5000.0, 3) == 52, "far past the line reads 52");
    check::near(parameters.tau_ps(3), 12.0, 1e-9, "mean code width at the transfer's select");
    check::near(parameters.window_ps(0), 450.0, 1e-9, "d at trim 0");
    check::near(parameters.window_ps(21), 450.0 + 21 * 8.0, 1e-9, "d at trim 21, interpolated");

    // The DCO period is 250.15 ps and the window opens 450 ps after ref_clk
    check::section("q in the loop");
    // An edge 20 ps late lands 70.3 ps into the window, in code 5
    check::expect(first_cycle(parameters, 20.0).q == 5, "edge 20 ps late reads 5");
    // An edge 15 ps early lands 35.3 ps into the window, in code 2
    check::expect(first_cycle(parameters, -15.0).q == 2, "edge 15 ps early reads 2");
    // A window 25 ps later moves the late edge to 45.3 ps, code 3
    check::expect(first_cycle(parameters, 20.0, 25.0).q == 3, "later window reads a lower code");

    check::section("sign");
    check::expect(parameters.sign_polarity == 1, "a file without a polarity gives 1");
    check::expect(first_cycle(parameters, -10.0).sign, "edge 10 ps early reads early");
    check::expect(!first_cycle(parameters, 10.0).sign, "edge 10 ps late reads late");
    check::expect(first_cycle(parameters, -1.0).sign, "edge 1 ps early reads early");
    check::expect(!first_cycle(parameters, 1.0).sign, "edge 1 ps late reads late");
    // An edge before the 30 ps arming point is missed and the next one reads late
    check::expect(!first_cycle(parameters, -40.0).sign, "edge before the arming point reads late");

    // A balance point 5 ps late turns a 3 ps late edge into an early one
    Parameters shifted = parameters;
    shifted.sign_balance_ps = 5.0;
    check::expect(first_cycle(shifted, 3.0).sign, "balance point 5 ps late");

    // A reversed decision puts out the other level on both sides and before the arming point
    check::section("sign polarity");
    Parameters reversed = Parameters::load(cases + "/params_reversed.txt");
    check::expect(reversed.sign_polarity == -1, "polarity -1 read");
    check::expect(!first_cycle(reversed, -10.0).sign, "reversed: edge 10 ps early reads low");
    check::expect(first_cycle(reversed, 10.0).sign, "reversed: edge 10 ps late reads high");
    check::expect(!first_cycle(reversed, -1.0).sign, "reversed: edge 1 ps early reads low");
    check::expect(first_cycle(reversed, 1.0).sign, "reversed: edge 1 ps late reads high");
    check::expect(first_cycle(reversed, -40.0).sign, "reversed: edge before the arming point reads high");
    Parameters reversed_shifted = reversed;
    reversed_shifted.sign_balance_ps = 5.0;
    check::expect(!first_cycle(reversed_shifted, 3.0).sign, "reversed: balance point 5 ps late");
    reversed.sign_polarity = 0;
    check::model_fails([&] { reversed.check(); }, "polarity 0");
    check::model_fails([&] { Parameters::load(cases + "/params_polarity_two.txt"); }, "polarity 2 in a file");
    check::model_fails([&] { Parameters::load(cases + "/params_polarity_garbled.txt"); }, "polarity with a unit in a file");

    // Delayed sign reaches the control cycles later
    check::section("sign delay");
    {
        LoopModel model(parameters);
        model.warm_start(check::held_start());
        model.knobs().hold_fine = true;
        model.knobs().sign_delay = 2;
        model.set_start_phase(-10.0);
        model.run(3);
        const auto& trace = model.trace();
        check::expect(trace[0].sign && trace[1].sign, "the detector reads early from the start");
        check::expect(!trace[0].sign_seen && !trace[1].sign_seen, "the control sees late for two cycles");
        check::expect(trace[2].sign_seen, "the control sees early in the third cycle");
    }

    // Garbled parameter files fail
    check::section("parameter files");
    check::model_fails([&] { Parameters::load(cases + "/no_such_file.txt"); }, "missing file");
    check::model_fails([&] { Parameters::load(cases + "/params_garbled.txt"); }, "garbled number");
    check::model_fails([&] { Parameters::load(cases + "/params_missing_edge.txt"); }, "missing TDC edge");
    check::model_fails([&] { Parameters::load(cases + "/params_unknown.txt"); }, "unknown name");
    check::model_fails([&] { Parameters::load(cases + "/params_twice.txt"); }, "name given twice");
    check::model_fails([&] { Parameters::load(cases + "/params_falling_edges.txt"); }, "falling code edges");

    return check::finish("loop tdc");
}
