// TDC transfer tests
#include "check.hpp"

#include "meas/tdc.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace {

constexpr double ps = 1e-12;

// Code edges for q = floor((delay + offset) / tau), clamped to full scale
std::vector<double> ideal_edges(double tau, double offset, int full_scale)
{
    std::vector<double> edges(full_scale + 1, 0.0);
    for (int q = 1; q <= full_scale; ++q)
        edges[q] = q * tau - offset;
    return edges;
}

// Sweep delay in 1 ps steps between grid points so edges sit midway
std::vector<meas::TdcSample> sweep(const std::vector<double>& edges, double from, double to)
{
    std::vector<meas::TdcSample> samples;
    for (double delay = from + 0.5 * ps; delay < to; delay += 1 * ps) {
        const int code = static_cast<int>(
            std::count_if(edges.begin() + 1, edges.end(), [&](double e) { return e <= delay; }));
        samples.push_back({delay, code});
    }
    return samples;
}

void widen(std::vector<double>& edges, int code, double extra)
{
    for (std::size_t q = code + 1; q < edges.size(); ++q)
        edges[q] += extra;
}

} // namespace

int main()
{
    using check::expect;
    using check::fails;
    using check::near;

    check::section("ideal TDC, tau 10 ps, offset 30 ps, 52 codes");
    const auto ideal = meas::tdc_transfer(sweep(ideal_edges(10 * ps, 30 * ps, 52), -50 * ps, 560 * ps));
    near(ideal.tau_s / ps, 10, 1e-6, "tau 10 ps");
    near(ideal.offset_s / ps, 30, 1e-6, "offset +30 ps");
    near(ideal.range_s / ps, 490, 1e-6, "range 490 ps from delay 0 to full scale");
    near(ideal.dnl_max_lsb, 0, 1e-6, "dnl 0");
    expect(ideal.monotonic, "monotonic");
    expect(ideal.codes_seen == 53, "53 codes seen, got " + std::to_string(ideal.codes_seen));

    check::section("code 51 made 1.5 LSB wide");
    auto wide_edges = ideal_edges(10 * ps, 30 * ps, 52);
    widen(wide_edges, 51, 5 * ps);
    auto wide_samples = sweep(wide_edges, -50 * ps, 560 * ps);
    const auto wide = meas::tdc_transfer(wide_samples);
    near(wide.tau_s / ps, 10, 1e-6, "tau 10 ps");
    near(wide.offset_s / ps, 30, 1e-6, "offset +30 ps");
    near(wide.dnl_max_lsb, 0.5, 1e-6, "dnl 0.5");
    near(wide.range_s / ps, 495, 1e-6, "range 495 ps");

    check::section("rows in any delay order");
    std::reverse(wide_samples.begin(), wide_samples.end());
    std::rotate(wide_samples.begin(), wide_samples.begin() + 217, wide_samples.end());
    const auto shuffled = meas::tdc_transfer(wide_samples);
    near(shuffled.dnl_max_lsb, 0.5, 1e-6, "shuffled rows: dnl 0.5");
    near(shuffled.offset_s / ps, 30, 1e-6, "shuffled rows: offset +30 ps");
    expect(shuffled.monotonic, "shuffled rows: still monotonic");

    check::section("code 20 made 1.5 LSB wide");
    auto middle_edges = ideal_edges(10 * ps, 30 * ps, 52);
    widen(middle_edges, 20, 5 * ps);
    const auto middle = meas::tdc_transfer(sweep(middle_edges, -50 * ps, 560 * ps));
    near(middle.dnl_max_lsb, 15 / (middle.tau_s / ps) - 1, 1e-9, "dnl is the width over the fitted tau");
    expect(middle.dnl_max_lsb > 0.45 && middle.dnl_max_lsb < 0.5,
           "dnl just under 0.5 as the fit spreads the wide code");

    check::section("negative stop offset");
    const auto late_stop = meas::tdc_transfer(sweep(ideal_edges(10 * ps, -15 * ps, 52), -50 * ps, 600 * ps));
    near(late_stop.tau_s / ps, 10, 1e-6, "tau 10 ps");
    near(late_stop.offset_s / ps, -15, 1e-6, "offset -15 ps");
    near(late_stop.range_s / ps, 510, 1e-6, "range 510 ps from leaving 0 to full scale");

    check::section("small full scale");
    const auto small = meas::tdc_transfer(sweep(ideal_edges(20 * ps, 5 * ps, 8), -10 * ps, 200 * ps), 8);
    near(small.tau_s / ps, 20, 1e-6, "full scale 8: tau 20 ps");
    near(small.offset_s / ps, 5, 1e-6, "full scale 8: offset +5 ps");
    expect(small.codes_seen == 9, "full scale 8: 9 codes seen");

    check::section("bubble in the code");
    auto bubble = sweep(ideal_edges(10 * ps, 30 * ps, 52), -50 * ps, 560 * ps);
    bubble[300].code -= 2;
    expect(!meas::tdc_transfer(bubble).monotonic, "code dropping by 2 is not monotonic");

    check::section("tables");
    const auto rows = meas::tdc_samples_from_table({{1e-12, 3}, {2e-12, 4}});
    expect(rows.size() == 2 && rows[1].code == 4, "rows become samples");
    fails([] { meas::tdc_samples_from_table({{1e-12, 3.5}}); }, "code 3.5");

    check::section("unusable TDC data must fail");
    fails([] { meas::tdc_transfer(sweep(ideal_edges(10 * ps, 30 * ps, 52), -50 * ps, 300 * ps)); },
          "code never reaches full scale");
    auto over = sweep(ideal_edges(10 * ps, 30 * ps, 52), -50 * ps, 560 * ps);
    over.back().code = 53;
    fails([&] { meas::tdc_transfer(over); }, "code 53 above full scale");
    auto under = over;
    under.back().code = -1;
    fails([&] { meas::tdc_transfer(under); }, "code -1");
    fails([] { meas::tdc_transfer(sweep(ideal_edges(10 * ps, 30 * ps, 52), 5 * ps, 560 * ps)); },
          "code above 0 at a positive first delay");
    fails([] { meas::tdc_transfer({}); }, "no samples");
    fails([] { meas::tdc_transfer({{0.0, 0}, {1e-12, 52}}); }, "no inner code edges");

    return check::finish("meas_tdc");
}
