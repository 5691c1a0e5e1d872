// Edge and frequency tests
#include "check.hpp"
#include "synth.hpp"

#include "meas/edges.hpp"

#include <string>

int main()
{
    using check::expect;
    using check::fails;
    using check::near;
    using meas::Slope;

    // Sample a 1 GHz pulse rising at 0.1 ns and falling at 0.4 ns on a 3 ps grid
    const synth::Pulse pulse;
    const auto time = synth::grid(10.05e-9, 3e-12);
    const auto value = synth::sample(pulse, time);
    const double fs = 1e-15;

    check::section("rising and falling crossings at known times");
    const auto rising = meas::crossings(time, value, 0.35, Slope::rising);
    const auto falling = meas::crossings(time, value, 0.35, Slope::falling);
    expect(rising.size() == 10, "10 rising crossings in 10 ns, got " + std::to_string(rising.size()));
    expect(falling.size() == 10, "10 falling crossings in 10 ns, got " + std::to_string(falling.size()));
    near(rising.at(0), 0.1e-9, fs, "first rising crossing at 0.1 ns");
    near(rising.at(7), 7.1e-9, fs, "eighth rising crossing at 7.1 ns");
    near(falling.at(0), 0.4e-9, fs, "first falling crossing at 0.4 ns");
    near(falling.at(7), 7.4e-9, fs, "eighth falling crossing at 7.4 ns");
    expect(!check::close(rising.at(0), 0.4e-9, 1e-12), "rising crossing is not the falling one");
    expect(!check::close(falling.at(0), 0.1e-9, 1e-12), "falling crossing is not the rising one");

    check::section("interpolation off the ramp midpoint");
    const auto high_level = meas::crossings(time, value, 0.56, Slope::rising);
    near(high_level.at(0), 0.1e-9 + 0.3 * 20e-12, fs, "rising at 80% of swing, 6 ps past mid");
    const auto high_fall = meas::crossings(time, value, 0.56, Slope::falling);
    near(high_fall.at(0), 0.4e-9 - 0.3 * 20e-12, fs, "falling at 80% of swing, 6 ps before mid");

    check::section("window");
    const auto windowed = meas::crossings(time, value, 0.35, Slope::rising, {2.05e-9, 5.2e-9});
    expect(windowed.size() == 4, "4 rising crossings in 2.05..5.2 ns, got " +
                                     std::to_string(windowed.size()));
    near(windowed.at(0), 2.1e-9, fs, "first windowed crossing at 2.1 ns");
    near(windowed.at(3), 5.1e-9, fs, "last windowed crossing at 5.1 ns");

    check::section("sample exactly on the level");
    const std::vector<double> flat_time{0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12};
    const std::vector<double> flat_value{0, 0.35, 0.35, 0.7, 0.35, 0.35, 0};
    const auto flat_rise = meas::crossings(flat_time, flat_value, 0.35, Slope::rising);
    const auto flat_fall = meas::crossings(flat_time, flat_value, 0.35, Slope::falling);
    expect(flat_rise.size() == 1 && flat_rise[0] == 1e-12, "one rising crossing at 1 ps");
    expect(flat_fall.size() == 1 && flat_fall[0] == 4e-12, "one falling crossing at 4 ps");

    check::section("frequency of the 1 GHz pulse");
    const auto pulse_freq = meas::frequency(time, value, 0.35);
    near(pulse_freq.freq_hz, 1e9, 1e9 * 1e-9, "pulse at 1 GHz");
    expect(pulse_freq.periods == 9, "9 periods between 10 crossings, got " +
                                        std::to_string(pulse_freq.periods));

    check::section("frequency of sine waves within 0.1%");
    const auto fine_time = synth::grid(20e-9, 1e-12);
    const double f = 4.2e9;
    const auto sine = synth::sine(fine_time, f, 0.3);
    const double measured = meas::frequency(fine_time, sine, 0.35).freq_hz;
    near(measured, f, f * 1e-3, "4.2 GHz sine");
    expect(!check::close(measured / 2, f, f * 1e-3), "half the result would fail the check");
    expect(!check::close(measured * 2, f, f * 1e-3), "double the result would fail the check");
    const auto slow = synth::sine(fine_time, f / 2, 0.3);
    const double measured_slow = meas::frequency(fine_time, slow, 0.35).freq_hz;
    near(measured_slow, f / 2, f / 2 * 1e-3, "2.1 GHz sine reads 2.1 GHz");
    expect(!check::close(measured_slow, f, f * 1e-3), "2.1 GHz sine does not read 4.2 GHz");
    const auto windowed_freq = meas::frequency(fine_time, sine, 0.35, {5e-9, 6e-9});
    near(windowed_freq.freq_hz, f, f * 1e-3, "4.2 GHz sine in a 1 ns window");
    expect(windowed_freq.periods == 3, "3 periods between crossings 22..25 in 5..6 ns, got " +
                                           std::to_string(windowed_freq.periods));

    check::section("frequency without enough crossings must fail");
    fails([&] { meas::frequency(time, value, 0.35, {0.0, 1.5e-9}); }, "2 crossings in 0..1.5 ns");
    fails([&] { meas::frequency(time, value, 0.9); }, "level above the swing");
    fails([&] { meas::crossings(time, std::vector<double>(3, 0.0), 0.35, Slope::rising); },
          "signal shorter than time");

    return check::finish("meas_edges");
}
