// Loop model line select tests
#include "test_loop_check.hpp"

#include <array>

using namespace rinwin;

namespace {

// Parameters whose line has these taus, the transfer measured at one of them
//   The test edges are scaled about the first edge so the transfer's own tau is the line's.
Parameters with_line(const Parameters& base, std::array<double, line_selects> taus, int transfer)
{
    Parameters p = base;
    double scale = taus[size_t(transfer)] / base.tau_ps(base.transfer_select);
    for (double& edge : p.code_edge_ps) edge = base.code_edge_ps[0] + (edge - base.code_edge_ps[0]) * scale;
    p.tau_select_ps = taus;
    p.transfer_select = transfer;
    p.check();
    return p;
}

// First cycle of a held warm start at a line select
CycleTrace first_cycle(const Parameters& parameters, int line, double start_ps)
{
    LoopModel model(parameters);
    WarmStart start = check::held_start();
    start.line = line;
    model.warm_start(start);
    model.knobs().hold_fine = true;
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

    // Transfer at select 3 with odd codes 10 ps and even codes 14 ps wide from 20 ps, and the
    // line's taus 6.6, 8.5, 9.8 and 12 ps, so select 0 scales by 0.55 and select 2 by 9.8 / 12
    check::section("code edges at each select");
    check::expect(parameters.transfer_select == 3, "transfer at select 3");
    for (int select = 0; select < line_selects; ++select)
        check::near(parameters.code_edge_at(select, 0), 20.0, 1e-12, "first edge kept at select " + std::to_string(select));
    check::near(parameters.code_edge_at(3, 1), 30.0, 1e-9, "edge 1 at the transfer's select");
    check::near(parameters.code_edge_at(0, 1), 25.5, 1e-9, "edge 1 at select 0, 20 + 10 x 0.55");
    check::near(parameters.code_edge_at(0, 2), 33.2, 1e-9, "edge 2 at select 0, 20 + 24 x 0.55");
    check::near(parameters.code_edge_at(2, 1), 20.0 + 10.0 * 9.8 / 12.0, 1e-9, "edge 1 at select 2");
    check::near(parameters.code_edge_at(2, 3), 20.0 + 34.0 * 9.8 / 12.0, 1e-9, "edge 3 at select 2");
    check::expect(parameters.tdc_code(25.4, 0) == 1 && parameters.tdc_code(25.6, 0) == 2, "code 2 from 25.5 ps at select 0");
    check::expect(parameters.tdc_code(33.1, 0) == 2 && parameters.tdc_code(33.3, 0) == 3, "code 3 from 33.2 ps at select 0");
    check::expect(parameters.tdc_code(29.9, 3) == 1 && parameters.tdc_code(30.1, 3) == 2, "code 2 from 30 ps at select 3");
    check::near(parameters.tau_ps(0), 6.6, 1e-9, "tau at select 0");
    check::near(parameters.tau_ps(2), 9.8, 1e-9, "tau at select 2");
    check::near(parameters.tau_ps(3), 12.0, 1e-9, "tau at select 3");
    check::model_fails([&] { parameters.tau_ps(4); }, "select 4");
    check::model_fails([&] { parameters.tau_ps(-1); }, "select -1");

    check::section("dither offsets at each select");
    check::near(parameters.dither_at(3, 3), 9.0, 1e-12, "offset 3 at the transfer's select");
    check::near(parameters.dither_at(0, 3), 4.95, 1e-9, "offset 3 at select 0, 9 x 0.55");
    check::near(parameters.dither_at(0, 1), 1.65, 1e-9, "offset 1 at select 0, 3 x 0.55");
    check::near(parameters.dither_at(2, 2), 6.0 * 9.8 / 12.0, 1e-9, "offset 2 at select 2");
    check::expect(parameters.dither_at(0, 0) == 0.0 && parameters.dither_at(3, 0) == 0.0, "code 0 adds nothing");

    // Transfer at select 1 (8.5 ps), so select 3 scales up by 12 / 8.5 and select 0 down by 6.6 / 8.5
    check::section("transfer at a middle select");
    Parameters middle = parameters;
    middle.transfer_select = 1;
    check::near(middle.code_edge_at(3, 1), 20.0 + 10.0 * 12.0 / 8.5, 1e-9, "edge 1 at select 3 scaled up");
    check::near(middle.code_edge_at(0, 2), 20.0 + 24.0 * 6.6 / 8.5, 1e-9, "edge 2 at select 0 scaled down");
    check::near(middle.code_edge_at(1, 2), 44.0, 1e-9, "edge 2 at the transfer's select as measured");
    check::near(middle.dither_at(3, 3), 9.0 * 12.0 / 8.5, 1e-9, "offset 3 at select 3 scaled up");
    check::near(middle.dither_at(0, 3), 9.0 * 6.6 / 8.5, 1e-9, "offset 3 at select 0 scaled down");
    check::near(middle.tau_ps(3), 12.0 * 12.0 / 8.5, 1e-9, "tau at select 3 from the transfer's width");

    // Nearest to sqrt(8 x 14) = 10.58 ps in ratio, at either end and between
    check::section("warm start's line select");
    check::expect(with_line(parameters, {12.43, 16.49, 19.32, 24.0}, 3).warm_line_select() == 0, "slow line takes select 0");
    check::expect(with_line(parameters, {12.43, 16.49, 19.32, 24.0}, 0).warm_line_select() == 0,
                  "slow line measured at select 0 takes select 0");
    check::expect(with_line(parameters, {5.1, 6.5, 7.3, 8.9}, 3).warm_line_select() == 3, "fast line takes select 3");
    check::expect(with_line(parameters, {5.1, 6.5, 7.3, 8.9}, 0).warm_line_select() == 3,
                  "fast line measured at select 0 takes select 3");
    check::expect(with_line(parameters, {7.2, 9.3, 10.7, 13.1}, 2).warm_line_select() == 2, "tt line takes select 2");
    check::expect(with_line(parameters, {10.1, 13.4, 15.7, 19.5}, 1).warm_line_select() == 0, "ss line takes select 0");
    check::expect(with_line(parameters, {6.0, 8.4, 13.2, 16.0}, 1).warm_line_select() == 2,
                  "13.2 ps is nearer 10.58 ps in ratio than 8.4 ps");
    check::expect(with_line(parameters, {6.0, 8.5, 13.3, 16.0}, 1).warm_line_select() == 1,
                  "8.5 ps is nearer 10.58 ps in ratio than 13.3 ps");

    // PERIOD from the chosen select's tau, 4 x 250 ps / 9.8 ps at N = 16, not 4 x 250 / 12
    check::section("warm codes");
    WarmStart codes = warm_codes(parameters, 16);
    check::expect(codes.line == 2, "warm codes take select 2");
    check::expect(codes.period == 102, "PERIOD from tau at select 2 (" + std::to_string(codes.period) + ")");
    WarmStart fast = warm_codes(with_line(parameters, {5.1, 6.5, 7.3, 8.9}, 3), 16);
    check::expect(fast.line == 3 && fast.period == 112, "fast line: select 3 and PERIOD 4 x 250 / 8.9");
    WarmStart slow = warm_codes(with_line(parameters, {12.43, 16.49, 19.32, 24.0}, 3), 16);
    check::expect(slow.line == 0 && slow.period == 80, "slow line: select 0 and PERIOD 4 x 250 / 12.43");

    // Files without the line figures, or with broken ones, are refused
    check::section("parameter files");
    check::model_fails([&] { Parameters::load(cases + "/params_line_missing.txt"); }, "no tau at select 2");
    check::model_fails([&] { Parameters::load(cases + "/params_transfer_missing.txt"); }, "no transfer select");
    check::model_fails([&] { Parameters::load(cases + "/params_line_garbled.txt"); }, "tau with a unit");
    check::model_fails([&] { Parameters::load(cases + "/params_line_falling.txt"); }, "tau falling with the select");
    check::model_fails([&] { Parameters::load(cases + "/params_transfer_four.txt"); }, "transfer select 4");
    Parameters unset = parameters;
    unset.transfer_select = -1;
    check::model_fails([&] { LoopModel model(unset); }, "a model without a transfer select");

    // The plant reads q on the line select that the control puts out
    //   An edge 20 ps late lands 70.3 ps into the window: code 5 at select 3, 6 at select 2
    //   and 8 at select 0.
    check::section("q in the loop");
    check::expect(first_cycle(parameters, 3, 20.0).q == 5, "select 3 reads 5");
    check::expect(first_cycle(parameters, 2, 20.0).q == 6, "select 2 reads 6");
    check::expect(first_cycle(parameters, 0, 20.0).q == 8, "select 0 reads 8");
    check::expect(first_cycle(parameters, 0, 20.0).line == 0, "the trace names select 0");
    {
        LoopModel model(parameters);
        model.warm_start(codes);
        check::expect(model.read_register(LINE) == 2, "LINE reads the warm start's select 2");
    }

    return check::finish("loop line");
}
