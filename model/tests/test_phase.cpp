// Phase tests
#include "check.hpp"
#include "synth.hpp"

#include "meas/edges.hpp"
#include "meas/phase.hpp"

#include <cmath>
#include <cstdio>
#include <string>

namespace {

// Reference edges every 1 ns from 0.2 ns
std::vector<double> reference_edges(int count)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(0.2e-9 + k * 1e-9);
    return edges;
}

// DCO edges four per reference cycle, shifted by skew
std::vector<double> dco_edges(int count, double skew, double period = 250e-12)
{
    std::vector<double> edges;
    for (int m = -1; m < 4 * count + 2; ++m)
        edges.push_back(0.2e-9 + skew + m * period);
    return edges;
}

} // namespace

int main()
{
    using check::expect;
    using check::fails;
    using check::near;
    const double ps = 1e-12;

    check::section("DCO 20 ps late and 20 ps early");
    const auto reference = reference_edges(20);
    const auto late = meas::phase(reference, dco_edges(20, 20 * ps));
    const auto early = meas::phase(reference, dco_edges(20, -20 * ps));
    expect(late.phase_s.size() == 20, "20 cycles measured");
    near(late.phase_s.front() / ps, 20, 1e-6, "late DCO: cycle 1 at +20 ps");
    near(late.phase_s.back() / ps, 20, 1e-6, "late DCO: cycle 20 at +20 ps");
    near(late.mean_last10_s / ps, 20, 1e-6, "late DCO: mean of last ten +20 ps");
    near(late.drift_last10_s / ps, 0, 1e-6, "late DCO: no drift");
    near(early.phase_s.front() / ps, -20, 1e-6, "early DCO: cycle 1 at -20 ps");
    near(early.mean_last10_s / ps, -20, 1e-6, "early DCO: mean of last ten -20 ps");

    check::section("slow DCO drifts late");
    const auto drifting = meas::phase(reference, dco_edges(20, 20 * ps, 250.05 * ps));
    near(drifting.phase_s[5] / ps, 20 + 4 * 5 * 0.05, 1e-6, "cycle 6 at +21 ps");
    near(drifting.drift_last10_s / ps, 9 * 4 * 0.05, 1e-6, "drift over last ten +1.8 ps");
    near(drifting.mean_last10_s / ps, 20 + 4 * 0.05 * 14.5, 1e-6, "mean of last ten +22.9 ps");

    check::section("edges at -1, 0 and +1 ps and half a period either way");
    const struct {
        double skew_ps;
        double want_ps;
    } wrap_cases[] = {{-1, -1}, {0, 0}, {1, 1}, {124.99, 124.99}, {125.01, -124.99}, {-124.99, -124.99},
                      {-125.01, 124.99}};
    for (const auto& wrap : wrap_cases) {
        const auto measured = meas::phase(reference, dco_edges(20, wrap.skew_ps * ps));
        char what[96];
        std::snprintf(what, sizeof what, "DCO edge %+g ps from the reference reads %+g ps", wrap.skew_ps,
                      wrap.want_ps);
        near(measured.phase_s[7] / ps, wrap.want_ps, 1e-6, what);
    }
    const auto halfway = meas::phase(reference, dco_edges(20, 125 * ps));
    near(std::fabs(halfway.phase_s[7]) / ps, 125, 1e-6, "edges 125 ps either side read half a period");

    check::section("a crossing that rings back is not an edge");
    auto ringing = dco_edges(20, -1 * ps);
    ringing.insert(ringing.begin() + 2 + 4 * 7, ringing[1 + 4 * 7] + 0.4 * ps);
    const auto rung = meas::phase(reference, ringing);
    near(rung.phase_s[7] / ps, -1, 1e-6, "cycle 8 still reads -1 ps");
    expect(meas::drop_glitches(ringing).size() == ringing.size() - 1, "one crossing dropped");

    check::section("phase from sampled waveforms");
    const synth::Pulse ref_wave{1e-9, 0.2e-9, 0.7e-9, 20e-12, 0.0, 0.7};
    const synth::Pulse dco_wave{250e-12, 0.22e-9, 0.345e-9, 20e-12, 0.0, 0.7};
    const auto time = synth::grid(15.1e-9, 1e-12);
    const auto ref_edges = meas::crossings(time, synth::sample(ref_wave, time), 0.35,
                                           meas::Slope::rising, {3e-9, 1.0});
    const auto dco_all = meas::crossings(time, synth::sample(dco_wave, time), 0.35,
                                         meas::Slope::rising);
    const auto sampled = meas::phase(ref_edges, dco_all);
    expect(sampled.phase_s.size() == 12, "12 cycles after 3 ns, got " +
                                             std::to_string(sampled.phase_s.size()));
    near(sampled.mean_last10_s / ps, 20, 1e-3, "sampled DCO 20 ps late");

    check::section("phase that cannot be measured must fail");
    fails([&] { meas::phase(reference_edges(9), dco_edges(9, 20 * ps)); }, "only 9 cycles");
    auto stopped = dco_edges(20, 20 * ps);
    stopped.resize(40);
    fails([&] { meas::phase(reference, stopped); }, "DCO stops after 10 ns");
    auto skipping = dco_edges(20, 20 * ps);
    skipping.erase(skipping.begin() + 1 + 4 * 12);
    fails([&] { meas::phase(reference, skipping); }, "DCO misses the edge near cycle 13");
    fails([&] { meas::phase(reference, {}); }, "no DCO edges");
    fails([&] { meas::phase(reference, {0.1e-9, 30e-9}); }, "two DCO edges far apart");

    return check::finish("meas_phase");
}
