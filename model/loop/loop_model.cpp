// Event-driven loop model
#include "loop/loop_model.hpp"

#include "loop/control.hpp"
#include "loop/counter.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace rinwin {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int codes = 52;

uint64_t thermometer(int q)
{
    q = std::clamp(q, 0, codes);
    return (1ull << q) - 1;
}

} // namespace

LoopModel::LoopModel(const Parameters& parameters, uint64_t seed)
    : parameters_(parameters), control_(std::make_unique<Control>()), random_(seed)
{
    parameters_.check();

    // Tabulate the code edges and dither offsets at every line select
    for (int select = 0; select < line_selects; ++select) {
        for (int k = 0; k < codes; ++k) edge_table_[size_t(select)].push_back(parameters_.code_edge_at(select, k));
        for (int code = 0; code < 4; ++code) dither_table_[size_t(select)][size_t(code)] = parameters_.dither_at(select, code);
    }
    time_ps_ = -0.5e12 / parameters_.reference_hz;
    reset();
}

LoopModel::~LoopModel() = default;

bool LoopModel::has_dither_port()
{
    return Control::has_dither();
}

void LoopModel::write_register(int address, uint16_t value)
{
    if (address < 0 || address > 15) throw ModelError("register address out of range");
    writes_.emplace_back(address, value);
}

uint16_t LoopModel::read_register(int address)
{
    ControlInputs inputs;
    inputs.rst_n = rst_n_;
    inputs.count = count_;
    inputs.reg_addr = address;
    return uint16_t(control_->settle(inputs).reg_rdata);
}

int LoopModel::state()
{
    return (read_register(STATUS) >> 4) & 0xf;
}

// Take one control clock edge with this cycle's q and sign
void LoopModel::clock_edge(int q, bool sign)
{
    ControlInputs inputs;
    inputs.rst_n = rst_n_;
    inputs.tdc_q = thermometer(q);
    inputs.tdc_sign = sign;
    inputs.count = count_;
    if (!writes_.empty() && rst_n_) {
        inputs.reg_write = true;
        inputs.reg_addr = writes_.front().first;
        inputs.reg_wdata = writes_.front().second;
        writes_.erase(writes_.begin());
    }
    ControlOutputs out = control_->clock(inputs);
    outputs_.band = out.band;
    outputs_.fine = out.fine;
    outputs_.trim = out.trim;
    outputs_.dither = out.dither;
    outputs_.line = out.line;
    outputs_.dco_en = out.dco_en;
    outputs_.div_en = out.div_en;
    outputs_.div_ratio = out.div_ratio;
    outputs_.count_en = out.count_en;
    outputs_.count_clr = out.count_clr;
    outputs_.locked = out.locked;
}

void LoopModel::clock_control(int edges)
{
    for (int i = 0; i < edges; ++i) {
        clock_edge(0, false);
        apply_codes();
        gate_edge();
    }
}

void LoopModel::reset()
{
    writes_.clear();
    rst_n_ = false;
    ControlInputs inputs;
    control_->settle(inputs);
    clock_control(2);
    rst_n_ = true;
    clock_control(3);
}

void LoopModel::warm_start(const WarmStart& start)
{
    reset();

    // Set N with the control disabled, because a write that changes N clears warm
    uint16_t control_word = uint16_t((start.n & 0x1f) << 4 | 0x5);
    write_register(CTRL, uint16_t((start.n & 0x1f) << 4));

    // Write the codes, then enable a held warm start
    std::vector<std::pair<int, int>> words = {{BAND, start.band},     {FINE, start.fine},     {INTEGRATOR, start.integrator},
                                              {TRIM, start.trim},     {PERIOD, start.period}, {TARGET, start.target},
                                              {GAIN, start.gain},     {LOOP, start.loop},     {LINE, start.line}};
    if (has_dither_port()) words.emplace_back(DITHER, start.dither);
    for (const auto& [address, value] : words) write_register(address, uint16_t(value));
    write_register(CTRL, control_word | 0x8);
    clock_control(int(writes_.size()));

    // Check each code while the gains are divided
    for (const auto& [address, value] : words)
        if (read_register(address) != (value & 0xffff))
            throw ModelError("warm start: register " + std::to_string(address) + " reads " +
                             std::to_string(read_register(address)) + ", written " + std::to_string(value));

    // Wait for the gain division to finish
    int launched = state();
    if (launched == 0) throw ModelError("warm start: the sequencer stayed idle");
    int edges = 0;
    while (state() == launched) {
        if (++edges > 32) throw ModelError("warm start: the gain division did not finish");
        clock_control(1);
    }

    // Release hold, which keeps N and so does not restart
    write_register(CTRL, control_word);
    clock_control(1);
}

void LoopModel::set_start_phase(double ps)
{
    double hz = frequency_hz_ > 0 ? frequency_hz_ : table_hz(applied_.band, applied_.fine);
    double ahead = reference_ps(cycle_) - time_ps_;
    phase_ = -(ps + ahead) * hz * 1e-12;
    phase_ -= std::floor(phase_);
}

void LoopModel::set_modulation(double amplitude_ps, double frequency_hz)
{
    modulation_ps_ = amplitude_ps;
    modulation_hz_ = frequency_hz;
}

void LoopModel::set_noise(bool on)
{
    if (on && !parameters_.noise_known())
        throw ModelError("the parameters hold no noise figures, so the noise can't be switched on");
    noise_on_ = on;
    if (!on) {
        noise_offset_ = 0.0;
        return;
    }

    // White FM from the white part of the phase noise
    //   L(f) = h0 f0^2 / (2 f^2), and a sample held over T_ref has variance h0 / (2 T_ref).
    double period_s = 1.0 / parameters_.reference_hz;
    double offset = parameters_.dco_pn_offset_hz;
    double carrier = parameters_.dco_pn_carrier_hz;
    double h0 = 2.0 * std::pow(10.0, parameters_.dco_white_pn_dbc / 10.0) * offset * offset / (carrier * carrier);
    white_sigma_ = std::sqrt(h0 / (2.0 * period_s));

    // Flicker FM as first-order sections, two a decade from 1 kHz to 100 MHz
    //   Lorentzians spaced by r with variance h_-1 ln r each sum to h_-1 / f.
    double flicker = h0 * parameters_.dco_flicker_corner_hz;
    double ratio = std::sqrt(10.0);
    flicker_pole_.clear();
    flicker_sigma_.clear();
    flicker_state_.clear();
    for (double pole = 1e3; pole <= 1.01e8; pole *= ratio) {
        double sigma = std::sqrt(flicker * std::log(ratio));
        flicker_pole_.push_back(std::exp(-2.0 * pi * pole * period_s));
        flicker_sigma_.push_back(sigma);
        flicker_state_.push_back(sigma * gaussian());
    }
}

void LoopModel::draw_noise()
{
    if (!noise_on_) return;
    double offset = white_sigma_ * gaussian();
    for (size_t i = 0; i < flicker_state_.size(); ++i) {
        double a = flicker_pole_[i];
        flicker_state_[i] = a * flicker_state_[i] + flicker_sigma_[i] * std::sqrt(1.0 - a * a) * gaussian();
        offset += flicker_state_[i];
    }
    noise_offset_ = offset;
}

double LoopModel::reference_ps(long cycle) const
{
    double period = 1e12 / parameters_.reference_hz;
    double time = cycle * period;
    if (modulation_ps_ != 0.0) time += modulation_ps_ * std::sin(2.0 * pi * modulation_hz_ * time * 1e-12);
    return time;
}

// Look up the interpolated DCO line once per code
double LoopModel::table_hz(int band, int fine) const
{
    if (frequency_table_.empty()) frequency_table_.assign(128 * 1024, 0.0);
    double& entry = frequency_table_[size_t(band & 127) * 1024 + size_t(fine & 1023)];
    if (entry == 0.0) entry = parameters_.dco_hz(band & 127, fine & 1023);
    return entry;
}

double LoopModel::code_frequency() const
{
    if (!applied_.dco_en) return 0.0;
    double hz = table_hz(applied_.band, applied_.fine);
    if (knobs_.gain_scale != 1.0) {
        double middle = table_hz(applied_.band, 512);
        hz = middle + knobs_.gain_scale * (hz - middle);
    }
    return hz * (1.0 + noise_offset_) + knobs_.residual * parameters_.reference_hz;
}

// Codes reach the DCO and aperture
void LoopModel::apply_codes()
{
    int fine = outputs_.fine;
    if (knobs_.hold_fine) {
        if (held_fine_ < 0) held_fine_ = applied_.fine;
        fine = held_fine_;
    } else {
        held_fine_ = -1;
    }
    fine = std::clamp(fine, knobs_.fine_low, knobs_.fine_high);
    int band = outputs_.band;
    if (knobs_.hold_band) {
        if (held_band_ < 0) held_band_ = applied_.band;
        band = held_band_;
    } else {
        held_band_ = -1;
    }

    applied_ = outputs_;
    applied_.fine = fine;
    applied_.band = band;
    draw_noise();
    frequency_hz_ = std::max(0.0, code_frequency());
}

// Divider and counter enables reach their gates
//   The counter's gated clock rises when the divided clock falls inside the
//   gate, and also when the gate closes while the divided clock is high.
void LoopModel::gate_edge()
{
    bool open = outputs_.div_en && outputs_.count_en && !outputs_.count_clr;
    if (gate_open_ && !open) {
        if (divided_high(phase_, divider_origin_, divide_by_)) count_ = (count_ + 1) & 0xfff;
    }
    if (outputs_.div_en && !divider_on_) divider_origin_ = std::floor(phase_);
    divider_on_ = outputs_.div_en;
    divide_by_ = outputs_.div_ratio == 0 ? 2 : outputs_.div_ratio == 1 ? 4 : 8;
    if (outputs_.count_clr) count_ = 0;
    gate_open_ = divider_on_ && outputs_.count_en && !outputs_.count_clr;
}

// Integrate the DCO phase and count falling divided edges inside the gate
void LoopModel::advance_to(double time_ps)
{
    if (time_ps < time_ps_ - 1e-6) throw ModelError("model event out of order");
    double next = phase_ + frequency_hz_ * (time_ps - time_ps_) * 1e-12;
    if (gate_open_) {
        count_ = int((count_ + divided_falls(phase_, next, divider_origin_, divide_by_)) & 0xfff);
    }
    phase_ = next;
    time_ps_ = time_ps;
}

double LoopModel::edge_after(double time_ps) const
{
    if (frequency_hz_ <= 0) return std::numeric_limits<double>::infinity();
    double per_ps = frequency_hz_ * 1e-12;
    double phase = phase_ + (time_ps - time_ps_) * per_ps;
    return time_ps_ + (std::floor(phase) + 1.0 - phase_) / per_ps;
}

void LoopModel::run(long cycles)
{
    const Parameters& p = parameters_;
    double period = 1e12 / p.reference_hz;
    for (long n = 0; n < cycles; ++n) {
        double reference = reference_ps(cycle_);
        double control_edge = reference + p.ctl_delay_ps;
        double first_change = control_edge + std::min(p.code_delay_ps, p.gate_delay_ps);

        // Detector timing noise
        double reference_error = 0, window_error = 0, line_error = 0, sign_error = 0;
        if (noise_on_) {
            reference_error = p.ref_buffer_jitter_fs * 1e-3 * gaussian();
            window_error = p.aperture_jitter_fs * 1e-3 * gaussian();
            line_error = p.tdc_jitter_fs * 1e-3 * gaussian();
            sign_error = p.tdc_jitter_fs * 1e-3 * gaussian();
        }
        double detector_reference = reference + reference_error;

        // Phase of the nearest DCO edge to the reference and to the nominal time
        CycleTrace row{};
        row.cycle = cycle_;
        row.ref_ps = reference;
        row.phase_ps = row.output_ps = 0.0;
        if (frequency_hz_ > 0) {
            double per_ps = frequency_hz_ * 1e-12;
            double at_reference = phase_ + (reference - time_ps_) * per_ps;
            row.phase_ps = (std::round(at_reference) - at_reference) / per_ps;
            double at_nominal = phase_ + (cycle_ * period - time_ps_) * per_ps;
            row.output_ps = (std::round(at_nominal) - at_nominal) / per_ps;
        }

        // Sign from the first DCO edge after the arming point
        //   An edge before the arming point reads as late. A decision of polarity -1 puts out
        //   the other level, as its circuit would.
        bool early = false;
        int q = 0;
        double sign_edge = edge_after(detector_reference - p.sign_arm_ps);
        if (std::isfinite(sign_edge)) early = sign_edge + sign_error < detector_reference + p.sign_balance_ps;
        bool sign = p.sign_polarity > 0 ? early : !early;

        // Window and first DCO edge inside it, at the line select the control put out
        int trim = knobs_.trim_stuck ? 0 : applied_.trim;
        int select = applied_.line & 3;
        double window = detector_reference + p.window_ps(trim) + dither_table_[size_t(select)][size_t(applied_.dither & 3)] +
                        knobs_.window_offset_ps + window_error;
        double stop = edge_after(window);
        if (std::isfinite(stop)) {
            if (stop >= first_change || sign_edge >= first_change)
                throw ModelError("a DCO edge in the window falls after the control's code change");
            const std::vector<double>& edges = edge_table_[size_t(select)];
            q = int(std::lower_bound(edges.begin(), edges.end(), stop - window + line_error) - edges.begin());
        }

        // Delay the sign for a test case
        sign_queue_.push_back(sign);
        bool sign_seen = false;
        if (sign_queue_.size() > size_t(knobs_.sign_delay)) {
            sign_seen = sign_queue_.front();
            sign_queue_.erase(sign_queue_.begin());
        }

        row.q = q;
        row.k = applied_.dither;
        row.sign = sign;
        row.sign_seen = sign_seen;
        row.trim = applied_.trim;
        row.line = select;

        // Control edge, then the codes and the gates in time order
        advance_to(control_edge);
        row.count = count_;
        clock_edge(q, sign_seen);
        if (p.code_delay_ps <= p.gate_delay_ps) {
            advance_to(control_edge + p.code_delay_ps);
            apply_codes();
            advance_to(control_edge + p.gate_delay_ps);
            gate_edge();
        } else {
            advance_to(control_edge + p.gate_delay_ps);
            gate_edge();
            advance_to(control_edge + p.code_delay_ps);
            apply_codes();
        }

        row.band = applied_.band;
        row.fine = applied_.fine;
        row.locked = outputs_.locked;
        row.state = state();
        row.dco_hz = frequency_hz_;
        trace_.push_back(row);
        ++cycle_;
    }
}

} // namespace rinwin
