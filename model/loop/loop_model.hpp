// Rinwin event-driven loop model
#pragma once

#include <array>
#include <cstdint>
#include <limits>
#include <map>
#include <memory>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop/control.hpp"

namespace rinwin {

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Register addresses of the control
enum Register : int {
    CTRL = 0,
    STATUS = 1,
    BAND = 2,
    FINE = 3,
    INTEGRATOR = 4,
    TRIM = 5,
    PERIOD = 6,
    TARGET = 7,
    GAIN = 8,
    LOOP = 9,
    COUNT = 10,
    DITHER = 11,
    LINE = 12,
};

// Budget of the TDC line's step, which the line select holds tau within
constexpr double tau_low_ps = 8.0;
constexpr double tau_high_ps = 14.0;
constexpr int line_selects = 4;

// One DCO frequency measurement
struct DcoPoint {
    int band;
    int fine;
    double hz;
};

// Fitted figures at one corner, all times in ps
//   A figure that the characterisation did not give is NaN, and the parts that
//   need it refuse to run.
struct Parameters {
    std::string corner = "unknown";
    double reference_hz = 250e6;

    // DCO
    std::vector<DcoPoint> dco;
    double code_delay_ps = 50.0;

    // Aperture, as d(trim) from ref_clk to the window opening
    std::map<int, double> window_delay_ps;
    std::vector<double> dither_offset_ps;   // window delay added by dither codes 0 to 3, the first 0
    double ctl_delay_ps = 2000.0;

    // TDC, edge k is the DCO delay after the window opening at which q reaches k + 1
    //   The edges and the dither offsets were measured at transfer_select. tau_select_ps holds
    //   the line deck's tau at each load select, 0 the lightest.
    std::vector<double> code_edge_ps;
    std::array<double, line_selects> tau_select_ps{};
    int transfer_select = -1;
    double sign_balance_ps = 0.0;
    int sign_polarity = 1;                  // 1 when sign is high for a DCO edge ahead of the balance point, else -1
    double sign_arm_ps = 30.0;

    // Counter gate, from the control's edge to the counter's gate
    double gate_delay_ps = 100.0;

    // Noise, white and flicker DCO frequency noise and detector timing noise
    double dco_white_pn_dbc = std::numeric_limits<double>::quiet_NaN();
    double dco_flicker_corner_hz = std::numeric_limits<double>::quiet_NaN();
    double dco_pn_carrier_hz = 6.0e9;
    double dco_pn_offset_hz = 1.0e6;
    double ref_buffer_jitter_fs = std::numeric_limits<double>::quiet_NaN();
    double aperture_jitter_fs = std::numeric_limits<double>::quiet_NaN();
    double tdc_jitter_fs = std::numeric_limits<double>::quiet_NaN();

    // Read and write the fit's "name = value" file
    static Parameters load(const std::string& path);
    void save(const std::string& path) const;
    void check() const;
    bool noise_known() const;

    // Derived figures
    double dco_hz(int band, double fine) const;
    double window_ps(int trim) const;
    double tau_ps(int select) const;        // mean code width at a line select
    double line_scale(int select) const;    // tau at select over tau at the transfer's select
    double code_edge_at(int select, int k) const;
    double dither_at(int select, int code) const;
    double dither_step_ps() const;          // mean step at the transfer's select, (offset 3 - offset 0) / 3
    int tdc_code(double delay_ps, int select) const;
    int warm_line_select() const;           // select whose tau lies nearest sqrt(8 * 14) ps in ratio
};

// Steps of q* a code in TARGET
constexpr int target_steps_per_code = 16;

// Codes of a warm start, as the registers hold them
//   The loop word and s start at the control's own reset values, so a change of the reset
//   loop select in the RTL reaches every warm start.
struct WarmStart {
    int n = 16;
    int band = 64;
    int fine = 512;
    int integrator = 512 * 64;
    int trim = 0;
    int period = 0;
    int target = 0;
    int gain = 0;
    int loop = Control::reset_value(LOOP);
    int dither = Control::reset_value(DITHER);
    int line = Control::reset_value(LINE);

    // Read and write the transistor loop harness's warm.hex, whose DITHER and LINE words may be left out
    static WarmStart load_hex(const std::string& path);
    void save_hex(const std::string& path) const;
};

// Test-case knobs, all off by default, acting from the next code change
struct Knobs {
    bool hold_fine = false;     // the DCO keeps the fine code held at the time this is set
    bool hold_band = false;     // and the band likewise
    int sign_delay = 0;         // reference cycles of delay on the sign decision
    double gain_scale = 1.0;    // scales the fine gain about mid-scale
    double residual = 0.0;      // DCO periods a reference cycle added to the DCO
    int fine_low = 0;           // the DCO clamps the fine code to this range
    int fine_high = 1023;
    bool trim_stuck = false;    // d stays at its trim-0 value, so no trim code centres q*
    double window_offset_ps = 0.0;
};

// What happened in one reference cycle
struct CycleTrace {
    long cycle;
    double ref_ps;       // ref_clk edge
    double phase_ps;     // nearest DCO edge less the ref_clk edge, wrapped into +-T/2
    double output_ps;    // nearest DCO edge less the unmodulated reference time
    int q;
    int k;               // dither code of this window
    bool sign;           // sign output, high for a DCO edge before ref_clk at polarity 1
    bool sign_seen;      // sign as the control was given it
    int band;
    int fine;
    int trim;
    int line;            // line select of this window
    int count;
    bool locked;
    int state;
    double dco_hz;
};

class LoopModel {
public:
    explicit LoopModel(const Parameters& parameters, uint64_t seed = 1);
    ~LoopModel();
    LoopModel(const LoopModel&) = delete;
    LoopModel& operator=(const LoopModel&) = delete;

    // Register port. A write is taken on the next control clock edge, one a
    // clock. clock_control() gives those edges with the plant held, as the
    // transistor harness's boot clock does before the reference starts.
    void write_register(int address, uint16_t value);
    uint16_t read_register(int address);
    void clock_control(int edges = 1);
    void reset();

    // Load a warm start as the transistor harness does, gain division included
    void warm_start(const WarmStart& start);

    // Place the first DCO edge this far from the next ref_clk edge (positive is late)
    void set_start_phase(double ps);

    // Run reference cycles
    void run(long cycles);
    const std::vector<CycleTrace>& trace() const { return trace_; }
    void clear_trace() { trace_.clear(); }
    long cycle() const { return cycle_; }

    // Sinusoidal reference phase modulation, amplitude in ps
    void set_modulation(double amplitude_ps, double frequency_hz);
    void set_noise(bool on);
    Knobs& knobs() { return knobs_; }

    // Plant state
    double dco_hz() const { return frequency_hz_; }
    double dco_phase_cycles() const { return phase_; }
    double time_ps() const { return time_ps_; }
    static bool has_dither_port();
    int state();
    const Parameters& parameters() const { return parameters_; }

private:
    struct Codes {
        int band = 64, fine = 512, trim = 0, dither = 0, line = 3, div_ratio = 1;
        bool dco_en = false, div_en = false, count_en = false, count_clr = false, locked = false;
    };

    void clock_edge(int q, bool sign);
    void apply_codes();
    void gate_edge();
    void advance_to(double time_ps);
    double edge_after(double time_ps) const;
    double code_frequency() const;
    double table_hz(int band, int fine) const;
    double reference_ps(long cycle) const;
    void draw_noise();
    double gaussian() { return gauss_(random_); }

    Parameters parameters_;
    std::unique_ptr<Control> control_;
    Knobs knobs_;
    std::vector<CycleTrace> trace_;
    std::vector<std::pair<int, uint16_t>> writes_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};

    // Control side
    Codes outputs_;
    Codes applied_;
    int status_ = 0;
    bool rst_n_ = true;
    std::vector<bool> sign_queue_;
    int held_fine_ = -1;
    int held_band_ = -1;
    mutable std::vector<double> frequency_table_;
    std::array<std::vector<double>, line_selects> edge_table_;
    std::array<std::array<double, 4>, line_selects> dither_table_{};

    // Plant state, phase in DCO cycles
    long cycle_ = 0;
    double time_ps_ = 0.0;
    double phase_ = 0.0;
    double frequency_hz_ = 0.0;

    // Noise and modulation
    bool noise_on_ = false;
    double white_sigma_ = 0.0;
    std::vector<double> flicker_pole_;
    std::vector<double> flicker_sigma_;
    std::vector<double> flicker_state_;
    double noise_offset_ = 0.0;
    double modulation_ps_ = 0.0;
    double modulation_hz_ = 0.0;

    // Divider and counter
    bool gate_open_ = false;
    bool divider_on_ = false;
    int divide_by_ = 4;
    double divider_origin_ = 0.0;
    int count_ = 0;
};

// Warm-start codes computed from the model's own parameters, as the loop
// bench's warm calculation does from block measurements
WarmStart warm_codes(const Parameters& parameters, int n, double target_shift_codes = 0.0);

} // namespace rinwin
