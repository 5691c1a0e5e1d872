// Loop model phase integration tests
#include "test_loop_check.hpp"

#include "loop/analysis.hpp"

#include <cmath>

using namespace rinwin;

int main(int argc, char** argv)
{
    if (argc != 2) return 2;
    std::string cases = argv[1];
    Parameters parameters = Parameters::load(cases + "/params_ok.txt");

    // Band 0 holds two codes, so its period is linear in fine
    check::section("DCO line");
    double expected_hz = 1.0 / (1.0 / 3.9e9 + 512.0 / 1023.0 * (1.0 / 4.1e9 - 1.0 / 3.9e9));
    check::near(parameters.dco_hz(0, 512), expected_hz, 1.0, "band 0, fine 512, period halfway");
    check::near(parameters.dco_hz(0, 0), 3.9e9, 1.0, "band 0, fine 0");
    check::near(parameters.dco_hz(8, 1023), 3.8e9, 1.0, "band 8, fine 1023");
    double band4 = 1.0 / (0.5 / 3.9e9 + 0.5 / 3.6e9);
    check::near(parameters.dco_hz(4, 0), band4, 1.0, "band 4 halfway in period between bands 0 and 8");

    // Free-running drift with the fine code held
    check::section("phase drift with the code held");
    {
        LoopModel model(parameters);
        model.warm_start(check::held_start());
        model.knobs().hold_fine = true;
        model.knobs().hold_band = true;
        model.set_start_phase(10.0);
        model.run(20);
        check::near(model.dco_hz(), expected_hz, 1.0, "held DCO frequency");
        double drift = (16.0 / expected_hz - 4e-9) * 1e12;
        check::expect(drift > 2.0 && drift < 3.0, "test set-up drifts 2 to 3 ps a cycle late");
        const auto& trace = model.trace();
        check::near(trace[0].phase_ps, 10.0, 1e-6, "first phase is the start phase");
        check::near(trace[10].phase_ps - trace[0].phase_ps, 10 * drift, 1e-6, "ten cycles of drift");
        check::near(trace[19].phase_ps - trace[0].phase_ps, 19 * drift, 1e-6, "nineteen cycles of drift");
        check::near(trace[5].output_ps, trace[5].phase_ps, 1e-9, "output phase equals phase without modulation");
    }

    // Start phase sign
    check::section("start phase");
    for (double start : {-20.0, -1.0, 1.0, 20.0}) {
        LoopModel model(parameters);
        model.warm_start(check::held_start());
        model.knobs().hold_fine = true;
        model.knobs().hold_band = true;
        model.set_start_phase(start);
        model.run(1);
        check::near(model.trace()[0].phase_ps, start, 1e-6, "start at " + std::to_string(start) + " ps");
    }

    // A forced residual moves the DCO faster, so the edge drifts early
    check::section("residual");
    {
        LoopModel model(parameters);
        model.warm_start(check::held_start());
        model.knobs().hold_fine = true;
        model.knobs().hold_band = true;
        model.knobs().residual = 0.01;
        model.set_start_phase(0.0);
        model.run(11);
        double hz = expected_hz + 0.01 * 250e6;
        double drift = (16.0 / hz - 4e-9) * 1e12;
        // The knob acts from the first code change, after the first reference edge
        check::near(model.trace()[10].phase_ps - model.trace()[1].phase_ps, 9 * drift, 1e-6,
                    "drift with 0.01 period a cycle of residual");
        check::expect(drift < 0, "residual drift is early");
    }

    // Reference modulation moves the reference, not the nominal time
    check::section("reference modulation");
    {
        LoopModel model(parameters);
        model.warm_start(check::held_start());
        model.knobs().hold_fine = true;
        model.knobs().hold_band = true;
        model.set_modulation(2.0, 62.5e6);
        model.set_start_phase(0.0);
        model.run(3);
        const auto& trace = model.trace();
        check::near(trace[1].ref_ps - 4000.0, 2.0, 1e-6, "reference a quarter period in is 2 ps late");
        check::near(trace[1].output_ps - trace[1].phase_ps, 2.0, 1e-6, "phase is read against the moved reference");
    }

    // Noise needs its figures, and runs the same twice for one seed
    check::section("noise");
    {
        LoopModel model(parameters);
        check::model_fails([&] { model.set_noise(true); }, "noise without figures");
        Parameters noisy = Parameters::load(cases + "/params_noise.txt");
        double first = 0, second = 0;
        for (double* result : {&first, &second}) {
            LoopModel run(noisy, 5);
            run.warm_start(check::held_start());
            run.knobs().hold_fine = true;
            run.set_noise(true);
            run.set_start_phase(0.0);
            run.run(200);
            *result = run.trace().back().phase_ps;
        }
        check::near(first, second, 0.0, "same seed, same phase");
        double drift = (16.0 / expected_hz - 4e-9) * 1e12;
        check::expect(std::fabs(first - 199 * drift) > 0.01, "noise moves the phase off its noiseless drift");
    }

    // White FM at -100 dBc/Hz from 1 MHz off 6 GHz has h0 = 5.556e-18 /Hz, so
    // 40 cycles (160 ns) move the edge by sqrt(h0 * 160 ns / 2) = 0.6667 ps rms.
    // Steps of one cycle straddle two noise draws, so the test takes blocks of 40.
    check::section("white frequency noise");
    {
        Parameters noisy = Parameters::load(cases + "/params_noise.txt");
        noisy.dco_white_pn_dbc = -100.0;
        noisy.dco_flicker_corner_hz = 0.0;
        noisy.ref_buffer_jitter_fs = noisy.aperture_jitter_fs = noisy.tdc_jitter_fs = 0.0;
        LoopModel model(noisy, 11);
        model.warm_start(check::held_start());
        model.knobs().hold_fine = true;
        model.knobs().hold_band = true;
        model.set_noise(true);
        model.set_start_phase(0.0);
        model.run(40001);
        const auto& trace = model.trace();
        double period_ps = 1e12 / expected_hz;
        double drift = (16.0 / expected_hz - 4e-9) * 1e12;
        double sum_squares = 0;
        int blocks = 0;
        for (size_t i = 40; i < trace.size(); i += 40, ++blocks) {
            double step = trace[i].phase_ps - trace[i - 40].phase_ps - 40 * drift;
            step -= period_ps * std::round(step / period_ps);
            sum_squares += step * step;
        }
        check::near(std::sqrt(sum_squares / blocks), 0.6667, 0.05, "edge movement over 40 cycles");
    }

    // Flicker FM with a 1 MHz corner gives S_y = h0 (1 + 1 MHz / f), so the
    // fractional frequency from 10 kHz to 1 MHz has h0 (1 MHz ln 100 + 0.99 MHz)
    check::section("flicker frequency noise");
    {
        Parameters noisy = Parameters::load(cases + "/params_noise.txt");
        noisy.dco_white_pn_dbc = -100.0;
        noisy.dco_flicker_corner_hz = 1e6;
        noisy.ref_buffer_jitter_fs = noisy.aperture_jitter_fs = noisy.tdc_jitter_fs = 0.0;
        LoopModel model(noisy, 12);
        model.warm_start(check::held_start());
        model.knobs().hold_fine = true;
        model.knobs().hold_band = true;
        model.set_noise(true);
        model.set_start_phase(0.0);
        model.run(2);
        model.clear_trace();
        model.run(1 << 17);
        std::vector<double> fraction;
        for (const auto& row : model.trace()) fraction.push_back(row.dco_hz / expected_hz - 1.0);
        double h0 = 2.0 * 1e-10 * 1e12 / 36e18;
        double expected = std::sqrt(h0 * (1e6 * std::log(100.0) + 0.99e6));
        check::near(band_rms(fraction, 250e6, 1e4, 1e6) / expected, 1.0, 0.2, "fractional frequency 10 kHz to 1 MHz");
    }

    return check::finish("loop phase");
}
