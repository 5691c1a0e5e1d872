// Rinwin logic bench
#include "loop/loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <vector>

using namespace rinwin;

namespace {

// Sequencer states and cold-start steps as STATUS reports them
enum State : int {
    IDLE = 0,
    SCALE = 1,
    ACQUIRE = 2,
    LOCK = 3,
    BAND_SEARCH = 4,
    BAND_WALK = 5,
    GAIN_ESTIMATE = 6,
    FREQUENCY_STEP = 7,
    SWEEP = 8,
    BANG_BANG = 9,
    TARGET_AVERAGE = 10,
};

// STATUS bits
constexpr int CAL_FAIL_BIT = 1 << 1;
constexpr int LOL_BIT = 1 << 2;
constexpr int N_ERROR_BIT = 1 << 3;
constexpr int RESERVED_BIT = 1 << 15;

constexpr int DITHER_RESET = 8;   // half a code in sixteenths

constexpr long LOCK_LIMIT = 1250;   // 5 us of reference cycles
constexpr long SETTLE_CYCLES = 256;
constexpr long PHASE_CYCLES = 64;
constexpr double STATIC_PHASE_LIMIT_PS = 20.0;

// Unmet precondition, so the case cannot be judged
struct Refused : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string format(const char* pattern, ...)
{
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

void progress(const std::string& text)
{
    std::printf("logic: %s\n", text.c_str());
    std::fflush(stdout);
}

// Outcome of one case
struct Verdict {
    bool passed = true;
    std::string reason;

    void expect(bool ok, const std::string& what)
    {
        if (ok) return;
        if (passed) reason = what;
        else if (reason.size() < 400) reason += "; " + what;
        passed = false;
    }
};

std::map<std::string, Parameters> corners;

const Parameters& corner(const std::string& name)
{
    auto found = corners.find(name);
    if (found == corners.end()) throw Refused("no parameters for " + name);
    return found->second;
}

int status(LoopModel& model)
{
    return model.read_register(STATUS);
}

double ref_hz(const LoopModel& model)
{
    return model.parameters().reference_hz;
}

// Run one cycle and return its trace row
const CycleTrace& step(LoopModel& model)
{
    model.run(1);
    return model.trace().back();
}

// Warm start locked at N
void warm_lock(LoopModel& model, int n, long limit = 200)
{
    model.warm_start(warm_codes(model.parameters(), n));
    model.set_start_phase(0.0);
    while (model.cycle() < limit)
        if (step(model).locked) return;
    throw Refused(format("the warm start at N = %d did not lock in %ld cycles", n, limit));
}

// Request a cold start
void cold_start(LoopModel& model, int n)
{
    model.write_register(CTRL, uint16_t((n & 0x1f) << 4 | 0x1));
    model.run(8);
    if (model.state() == IDLE)
        throw Refused(format("the control does not run a cold start at N = %d (the sequencer stays idle)", n));
}

// Settled frequency and phase
struct Settled {
    double cycles_off;   // DCO cycles over SETTLE_CYCLES less SETTLE_CYCLES * N
    double phase_ps;     // mean phase over the last PHASE_CYCLES
    bool held;           // LOCKED stayed set
};

Settled settle(LoopModel& model, int n)
{
    double start = model.dco_phase_cycles();
    long first = model.cycle();
    model.run(SETTLE_CYCLES);
    Settled result;
    result.cycles_off = model.dco_phase_cycles() - start - double(SETTLE_CYCLES) * n;
    result.held = true;
    double sum = 0;
    for (const auto& row : model.trace()) {
        if (row.cycle < first) continue;
        result.held = result.held && row.locked;
        if (row.cycle >= first + SETTLE_CYCLES - PHASE_CYCLES) sum += row.phase_ps;
    }
    result.phase_ps = sum / PHASE_CYCLES;
    return result;
}

// Run until LOCKED, or -1 after the limit
long run_to_lock(LoopModel& model, long from, long limit)
{
    while (model.cycle() - from < limit)
        if (step(model).locked) return model.cycle() - from;
    return -1;
}

// Judge a lock at N
void judge_lock(Verdict& verdict, LoopModel& model, int n, long from, long limit, const std::string& label)
{
    long cycles = run_to_lock(model, from, limit);
    int flags = status(model);
    if (cycles < 0) {
        verdict.expect(false, format("%s: not locked after %ld cycles (STATUS 0x%04x, state %d)", label.c_str(), limit,
                                     flags, (flags >> 4) & 0xf));
        return;
    }
    Settled settled = settle(model, n);
    double tau = model.parameters().tau_ps(model.read_register(LINE) & 0x3);
    std::string figures =
        format("%s: locked after %ld cycles (%.2f us), %+.2f DCO cycles over %ld, phase %+.2f ps (%+.2f code)",
               label.c_str(), cycles, cycles / ref_hz(model) * 1e6, settled.cycles_off, SETTLE_CYCLES,
               settled.phase_ps, settled.phase_ps / tau);
    progress("  " + figures);
    verdict.expect(settled.held, label + ": LOCKED fell after it rose");
    verdict.expect(std::fabs(settled.cycles_off) < 0.5, figures + ", not N f_ref");
    verdict.expect(std::fabs(settled.phase_ps) <= STATIC_PHASE_LIMIT_PS,
                   figures + ", static phase above the specification's 20 ps");
}

// Fine gain in GAIN units
double true_gain(const LoopModel& model, int band, int fine, double scale)
{
    const Parameters& p = model.parameters();
    double slope = (p.dco_hz(band, fine + 8) - p.dco_hz(band, fine - 8)) / 16.0;
    return scale * slope / p.reference_hz * 65536.0;
}

// Slip in DCO periods a reference cycle
double slip(const LoopModel& model, int n)
{
    return model.dco_hz() / ref_hz(model) - n;
}

// Slip at the handover
// Fine holds the corrected code through the gain division, so the slip is read there.
double handover_slip(LoopModel& model, int n, long limit, std::string& detail)
{
    long from = model.cycle();
    while (model.cycle() - from < limit) {
        const CycleTrace& row = step(model);
        if (row.state == SCALE) {
            double result = slip(model, n);
            detail = format("handover at fine %d, slip %+.4f period a cycle", row.fine, result);
            return result;
        }
    }
    detail = "no handover";
    return NAN;
}

// Run until the sequencer reports a state, or -1 after the limit
long run_to_state(LoopModel& model, int wanted, long limit)
{
    long from = model.cycle();
    while (model.cycle() - from < limit) {
        if (step(model).state == wanted) return model.cycle();
    }
    return -1;
}

// Judge one cold start from a start phase of phase / phases DCO periods
void judge_cold_start(Verdict& verdict, const Parameters& p, int n, int phase, int phases, uint64_t seed, bool noise,
                      const std::string& label, double gain_scale = 1.0)
{
    LoopModel model(p, seed);
    model.knobs().gain_scale = gain_scale;
    if (noise) model.set_noise(true);
    model.set_start_phase(phase * 1e12 / (n * p.reference_hz) / phases);
    cold_start(model, n);
    judge_lock(verdict, model, n, 0, LOCK_LIMIT, label);
    verdict.expect(!(status(model) & CAL_FAIL_BIT), label + ": CAL_FAIL set");
}

// Cold start, steps 1 to 6
Verdict cold_starts()
{
    Verdict verdict;
    for (const char* name : {"tt", "ss", "ff"})
        for (int n : {12, 16, 24})
            for (int phase = 0; phase < 4; ++phase)
                judge_cold_start(verdict, corner(name), n, phase, 4, uint64_t(100 + 4 * n + phase), false,
                                 format("%s N = %d, start phase %d/4", name, n, phase));
    return verdict;
}

// Cold starts with every noise source on, at the fitted ss corner
//   The ss fit's detector jitter (3.3 ps) once stopped the bang-bang wait at N = 22 and split
//   the q* measurement at its wrap at N = 24; the seeds are the model bench's.
Verdict noisy_cold_starts()
{
    Verdict verdict;
    const Parameters& p = corner("ss_fitted");
    if (!p.noise_known()) throw Refused("the fitted ss parameters carry no noise figures");
    for (int n = 12; n <= 24; ++n)
        for (int phase = 0; phase < 8; ++phase)
            judge_cold_start(verdict, p, n, phase, 8, uint64_t(1000 + n * 16 + phase), true,
                             format("ss fitted N = %d, start phase %d/8", n, phase));
    return verdict;
}

// Calibration failure, step 4
Verdict calibration_failure()
{
    Verdict verdict;
    const Parameters& p = corner("tt");
    int n = 16;
    LoopModel model(p, 7);

    // Hold d at trim 0 with the aligned DCO edge 8% of a period into the window
    double period = 1e12 / (n * p.reference_hz);
    model.knobs().trim_stuck = true;
    model.knobs().window_offset_ps = std::fmod(-p.window_ps(0) - 0.08 * period, period);
    cold_start(model, n);

    bool ever_locked = false;
    int flags = 0, still = 0, last_state = -1;
    while (model.cycle() < 5000) {
        ever_locked = step(model).locked || ever_locked;
        flags = status(model);
        int state = (flags >> 4) & 0xf;
        still = state == last_state ? still + 1 : 0;
        last_state = state;
        if ((flags & CAL_FAIL_BIT) && still >= 64) break;
    }
    progress(format("  STATUS 0x%04x after %ld cycles, state %d for %d cycles", flags, model.cycle(), last_state, still));
    verdict.expect(flags & CAL_FAIL_BIT, format("CAL_FAIL never set in %ld cycles", model.cycle()));
    verdict.expect(still >= 64, "the sequencer did not stop");
    verdict.expect(!ever_locked, "LOCKED rose");
    return verdict;
}

// False lock, step 7
Verdict false_lock()
{
    Verdict verdict;
    const Parameters& p = corner("tt");
    int n = 16;
    for (int k : {n - 1, n + 1}) {
        LoopModel model(p, uint64_t(11 + k));

        // Warm start at N = 16 with the codes of K
        WarmStart start = warm_codes(p, k);
        start.n = n;
        model.warm_start(start);
        model.set_start_phase(0.0);
        long rose = run_to_lock(model, 0, 200);
        if (rose < 0) throw Refused(format("the warm start with the codes of K = %d did not lock", k));
        progress(format("  K = %d: locked at %.3f f_ref after %ld cycles", k, model.dco_hz() / p.reference_hz, rose));

        // Expect LOCKED to clear by the first count check, 256 cycles on, plus its 128-cycle gate
        long cleared = -1;
        while (model.cycle() - rose < 256 + 128 + 64) {
            if (!step(model).locked) {
                cleared = model.cycle();
                break;
            }
        }
        verdict.expect(cleared >= 0, format("K = %d: LOCKED still set %ld cycles after it rose, DCO at %.2f f_ref", k,
                                            model.cycle() - rose, model.dco_hz() / p.reference_hz));
        if (cleared < 0) continue;
        progress(format("  K = %d: LOCKED cleared %ld cycles after it rose, COUNT %d", k, cleared - rose,
                        model.read_register(COUNT)));
        verdict.expect(status(model) & LOL_BIT, format("K = %d: LOL not set", k));
        judge_lock(verdict, model, n, cleared, LOCK_LIMIT, format("K = %d, relock at N = 16", k));
    }
    return verdict;
}

// Subharmonic orbit, step 7 (R1)
//   The handover count runs from the -s0/K correction (R65), so an orbit that begins at the
//   handover is caught by the acquisition time-out, which must restart the start without LOCKED.
Verdict subharmonic()
{
    Verdict verdict;
    const Parameters& p = corner("tt");
    int n = 16;
    for (int m = 2; m <= 15; ++m) {
        LoopModel model(p, uint64_t(300 + m));
        cold_start(model, n);

        // Hold the DCO at (N + 1/M) f_ref from the handover on
        long handover = -1;
        while (model.cycle() < LOCK_LIMIT) {
            int state = step(model).state;
            if (state == SCALE || state == ACQUIRE) {
                handover = model.cycle();
                break;
            }
        }
        if (handover < 0) throw Refused(format("M = %d: no handover within %ld cycles", m, LOCK_LIMIT));
        model.knobs().hold_fine = true;
        model.knobs().residual = 1.0 / m - slip(model, n);
        model.run(1);
        double held = model.dco_hz() / p.reference_hz;

        // Expect a restart by the 512-cycle acquisition time-out at the latest
        bool locked = false, restarted = false;
        while (model.cycle() - handover < 560) {
            const CycleTrace& row = step(model);
            locked = locked || row.locked;
            if (row.state != SCALE && row.state != ACQUIRE) {
                restarted = true;
                break;
            }
        }
        int count = model.read_register(COUNT);
        progress(format("  M = %2d: DCO at %.4f f_ref, COUNT %d against %d +- 1, %s", m, held, count, 32 * n,
                        restarted ? "restarted" : "no restart"));
        bool caught = restarted && !locked;
        verdict.expect(caught, format("M = %d not caught (COUNT %d%s%s)", m, count, locked ? ", LOCKED rose" : "",
                                      restarted ? "" : ", no restart within 560 cycles"));

        // Release the DCO and expect the restart to end locked at N
        if (caught) {
            model.knobs() = Knobs{};
            judge_lock(verdict, model, n, model.cycle(), LOCK_LIMIT, format("M = %d relock", m));
        }
    }
    return verdict;
}

// N written while locked (R12)
Verdict new_n_while_locked()
{
    Verdict verdict;
    const Parameters& p = corner("tt");
    LoopModel model(p, 12);
    warm_lock(model, 16);
    model.write_register(CTRL, uint16_t(20 << 4 | 0x1));
    long written = model.cycle();

    // Expect LOCKED to clear at once and the start codes of step 1
    bool cleared = false, started = false;
    for (int i = 0; i < 8; ++i) {
        const CycleTrace& row = step(model);
        cleared = cleared || !row.locked;
        started = started || (row.band == 64 && row.fine == 512);
    }
    verdict.expect(cleared, "LOCKED stayed set after N changed");
    verdict.expect(started, "no cold start (band 64, fine 512) within 8 cycles");

    // Expect no LOCKED until the DCO is nearer 20 than 16
    bool wrong = false;
    long cycles = -1;
    while (model.cycle() - written < LOCK_LIMIT) {
        const CycleTrace& row = step(model);
        if (row.locked) {
            wrong = std::fabs(row.dco_hz / p.reference_hz - 20) > 0.5;
            cycles = model.cycle() - written;
            break;
        }
    }
    verdict.expect(!wrong, "LOCKED rose away from 20 f_ref");
    verdict.expect(cycles >= 0, format("not locked at N = 20 within %ld cycles (STATUS 0x%04x)", LOCK_LIMIT,
                                       status(model)));
    if (cycles >= 0) {
        Settled settled = settle(model, 20);
        progress(format("  relocked at N = 20 after %ld cycles, %+.2f DCO cycles over %ld", cycles, settled.cycles_off,
                        SETTLE_CYCLES));
        verdict.expect(settled.held && std::fabs(settled.cycles_off) < 0.5, "not held at 20 f_ref");
    }
    return verdict;
}

// N outside 12 to 24
Verdict invalid_n()
{
    Verdict verdict;
    const Parameters& p = corner("tt");
    const int registers[] = {BAND, FINE, INTEGRATOR, TRIM, PERIOD, TARGET, GAIN};

    auto check = [&](LoopModel& model, int n, const std::string& label) {
        const CycleTrace before = model.trace().back();
        model.write_register(CTRL, uint16_t((n & 0x1f) << 4 | 0x1));

        // Take the codes on the edge that takes the write, where the filter may still step once
        const CycleTrace taken = step(model);
        std::vector<int> held;
        for (int address : registers) held.push_back(model.read_register(address));
        verdict.expect(taken.band == before.band && taken.trim == before.trim,
                       format("%s, N = %d: band or trim moved on the write", label.c_str(), n));

        model.run(64);
        int flags = status(model);
        progress(format("  %s, N = %d: STATUS 0x%04x, band %d, fine %d, trim %d", label.c_str(), n, flags, taken.band,
                        taken.fine, taken.trim));
        verdict.expect(flags & N_ERROR_BIT, format("%s, N = %d: n_error not set", label.c_str(), n));
        verdict.expect(((flags >> 4) & 0xf) == IDLE, format("%s, N = %d: sequencer not idle", label.c_str(), n));
        bool locked = false, moved = false;
        for (size_t i = model.trace().size() - 64; i < model.trace().size(); ++i) {
            const CycleTrace& row = model.trace()[i];
            locked = locked || row.locked;
            moved = moved || row.band != taken.band || row.fine != taken.fine || row.trim != taken.trim;
        }
        verdict.expect(!locked, format("%s, N = %d: LOCKED set", label.c_str(), n));
        verdict.expect(!moved, format("%s, N = %d: a DCO or trim code moved", label.c_str(), n));
        for (size_t i = 0; i < held.size(); ++i)
            verdict.expect(model.read_register(registers[i]) == held[i],
                           format("%s, N = %d: register %d changed from %d to %d", label.c_str(), n, registers[i],
                                  held[i], model.read_register(registers[i])));
    };

    for (int n : {0, 11, 25, 31}) {
        LoopModel model(p, 13);
        model.run(4);
        check(model, n, "from reset");
    }

    // Write N outside the range in lock and expect the loop to keep running (R57)
    for (int n : {11, 25}) {
        std::string label = format("while locked, N = %d", n);
        LoopModel model(p, 14);
        warm_lock(model, 16);
        model.run(32);
        int control = model.read_register(CTRL);
        model.write_register(CTRL, uint16_t((n & 0x1f) << 4 | 0x1));
        model.clear_trace();
        model.run(256);
        bool held = true;
        for (const auto& row : model.trace()) held = held && row.locked;
        int flags = status(model);
        Settled settled = settle(model, 16);
        progress(format("  %s: STATUS 0x%04x, CTRL 0x%04x, %+.2f DCO cycles over %ld", label.c_str(), flags,
                        model.read_register(CTRL), settled.cycles_off, SETTLE_CYCLES));
        verdict.expect(flags & N_ERROR_BIT, label + ": n_error not set");
        verdict.expect(!(flags & LOL_BIT), label + ": LOL set");
        verdict.expect(((flags >> 4) & 0xf) == LOCK, format("%s: state %d, not LOCK", label.c_str(), (flags >> 4) & 0xf));
        verdict.expect(held && settled.held, label + ": LOCKED fell");
        verdict.expect(std::fabs(settled.cycles_off) < 0.5, label + ": the loop left 16 f_ref");
        verdict.expect(model.read_register(CTRL) == control,
                       format("%s: CTRL reads 0x%04x, was 0x%04x", label.c_str(), model.read_register(CTRL), control));

        // Expect a later warm restart at N = 16 to stay warm
        model.write_register(CTRL, uint16_t(16 << 4 | 0x7));
        bool cold = false;
        long rose = -1;
        long from = model.cycle();
        while (model.cycle() - from < 200) {
            const CycleTrace& row = step(model);
            cold = cold || row.state >= BAND_SEARCH;
            if (model.cycle() - from > 2 && row.locked) {
                rose = model.cycle() - from;
                break;
            }
        }
        progress(format("  %s: warm restart at N = 16 %s, locked after %ld cycles", label.c_str(),
                        cold ? "ran cold" : "stayed warm", rose));
        verdict.expect(!cold, label + ": the warm restart at N = 16 ran a cold start");
        verdict.expect(rose > 0, label + ": the warm restart at N = 16 did not lock in 200 cycles");
        verdict.expect(!(status(model) & N_ERROR_BIT), label + ": n_error not cleared by the valid write");
    }
    return verdict;
}

// Residual and K spread, step 4 (R3)
Verdict residual_and_gain()
{
    Verdict verdict;
    int n = 16;
    for (const char* name : {"tt", "ss", "ff"}) {
        const Parameters& p = corner(name);
        for (double scale : {0.5, 2.0}) {
            for (double residual : {-0.15, -0.10, -0.047, 0.0, 0.05, 0.10, 0.15}) {
                std::string label = format("%s, K x %.1f, residual %+.3f", name, scale, residual);
                LoopModel model(p, uint64_t(500 + std::lround(residual * 1000) + std::lround(scale * 10)));
                model.knobs().gain_scale = scale;
                cold_start(model, n);

                // Add the residual as the sweeps begin, so the frequency step can't remove it
                if (run_to_state(model, SWEEP, LOCK_LIMIT) < 0) {
                    verdict.expect(false, label + ": the sequencer never reached the slip sweeps");
                    continue;
                }
                model.knobs().residual = residual;
                std::string detail;
                double left = handover_slip(model, n, LOCK_LIMIT, detail);
                progress(format("  %s: %s", label.c_str(), detail.c_str()));
                verdict.expect(std::isfinite(left) && std::fabs(left) < 0.01,
                               format("%s: %s, not under 0.01", label.c_str(), detail.c_str()));
                judge_lock(verdict, model, n, 0, LOCK_LIMIT, label);
                int flags = status(model);
                verdict.expect(!(flags & (CAL_FAIL_BIT | LOL_BIT)),
                               format("%s: STATUS 0x%04x", label.c_str(), flags));

                // Expect K within the loop's 25% tolerance
                int band = model.read_register(BAND), fine = model.read_register(FINE);
                double ratio = model.read_register(GAIN) / true_gain(model, band, fine, scale);
                verdict.expect(ratio > 0.75 && ratio < 1.25,
                               format("%s: K %.2f times the DCO's own", label.c_str(), ratio));
            }
        }
    }
    return verdict;
}

// Bang-bang pull across the arming point at ff, step 4
//   A code acts 1.5 cycles after its window, so a bang-bang step of delta/4 carries the edge
//   past the arming point, 19.8 ps ahead of the reference at ff, before the sign can turn it.
//   The 32 start phases and the halved K put the pull on every side of it at N = 12 to 15.
Verdict bang_bang_pull()
{
    Verdict verdict;
    const Parameters& p = corner("ff");
    for (double scale : {1.0, 0.5}) {
        int failed = 0;
        for (int n = 12; n <= 15; ++n) {
            for (int phase = 0; phase < 32; ++phase) {
                Verdict one;
                judge_cold_start(one, p, n, phase, 32, uint64_t(2000 + 64 * n + phase), false,
                                 format("ff N = %d, K x %.1f, start phase %d/32", n, scale, phase), scale);
                if (!one.passed) {
                    ++failed;
                    verdict.expect(false, one.reason);
                }
            }
        }
        progress(format("  ff, K x %.1f: %d of 128 cold starts at N = 12 to 15 did not lock", scale, failed));
    }
    return verdict;
}

// Clamped sweep, step 4 (R21)
Verdict clamped_sweep()
{
    Verdict verdict;
    int n = 12;

    // Slow the ff ring until 3.0 GHz sits at fine 128 on the slowest band, where the band
    // search can go no further and the -Delta sweep runs into fine 0
    Parameters p = corner("ff");
    double factor = n * p.reference_hz / p.dco_hz(127, 128);
    for (auto& point : p.dco) point.hz *= factor;
    LoopModel model(p, 21);
    progress(format("  ff ring times %.3f, band 127 spans %.3f to %.3f GHz", factor, p.dco_hz(127, 0) / 1e9,
                    p.dco_hz(127, 1023) / 1e9));
    cold_start(model, n);

    // Follow the sweeps and take the slip left at the handover
    int lowest = 1023, highest = 0;
    while (model.cycle() < LOCK_LIMIT) {
        const CycleTrace& row = step(model);
        if (row.state == SWEEP) {
            lowest = std::min(lowest, row.fine);
            highest = std::max(highest, row.fine);
        }
        if (row.state > SWEEP) break;
    }
    std::string detail;
    double left = handover_slip(model, n, LOCK_LIMIT, detail);
    progress(format("  sweeps from fine %d to %d, %s", lowest, highest, detail.c_str()));
    verdict.expect(lowest == 0, format("the -Delta sweep did not reach the rail (lowest fine %d)", lowest));
    verdict.expect(std::isfinite(left) && std::fabs(left) < 0.01,
                   format("slip after the correction %+.4f period a cycle, not under 0.01 (%s)", left, detail.c_str()));
    judge_lock(verdict, model, n, 0, LOCK_LIMIT, "ff N = 12");
    double ratio = model.read_register(GAIN) / true_gain(model, model.read_register(BAND), model.read_register(FINE), 1.0);
    progress(format("  K %.3f times the DCO's own at the locked code", ratio));
    verdict.expect(ratio > 0.75 && ratio < 1.25, format("K %.2f times the DCO's own", ratio));
    return verdict;
}

// Late sign, step 4 (R2)
Verdict late_sign()
{
    Verdict verdict;
    LoopModel model(corner("tt"), 22);
    model.knobs().sign_delay = 2;
    cold_start(model, 16);
    bool ever_locked = false;
    int flags = 0;
    while (model.cycle() < 3 * LOCK_LIMIT) {
        ever_locked = step(model).locked || ever_locked;
        flags = status(model);
        if (flags & CAL_FAIL_BIT) break;
    }
    progress(format("  STATUS 0x%04x after %ld cycles", flags, model.cycle()));
    verdict.expect(flags & CAL_FAIL_BIT, format("CAL_FAIL not set in %ld cycles", model.cycle()));
    if (ever_locked) {
        Settled settled = settle(model, 16);
        verdict.expect(false, format("LOCKED rose with the sign two cycles late, phase %+.2f ps, %+.2f DCO cycles over %ld",
                                     settled.phase_ps, settled.cycles_off, SETTLE_CYCLES));
    }
    return verdict;
}

// Loop bench criterion
bool locked_28(const std::vector<CycleTrace>& trace, double tau, double start_ps, std::string& detail)
{
    if (trace.size() < 28) {
        detail = "fewer than 28 cycles";
        return false;
    }
    int rose = -1;
    for (int i = 0; i < 28; ++i) {
        if (trace[i].locked && rose < 0) rose = i + 1;
        if (!trace[i].locked) rose = -1;
    }
    double mean = 0;
    for (int i = 18; i < 28; ++i) mean += trace[i].phase_ps / 10.0;
    double stray = 0;
    for (int i = 18; i < 28; ++i) stray = std::max(stray, std::fabs(trace[i].phase_ps - mean));
    bool ok = rose > 0 && rose <= 24 && stray <= tau && std::fabs(mean) <= std::fabs(start_ps) - tau / 4.0;
    detail = format("LOCKED from cycle %d, mean phase %+.2f ps, stray %.2f ps against tau %.2f ps", rose, mean, stray, tau);
    return ok;
}

// Held fine code (R15, R30)
Verdict held_fine()
{
    Verdict verdict;
    for (const char* name : {"tt", "ss", "ff"}) {
        const Parameters& p = corner(name);
        for (bool hold : {true, false}) {
            LoopModel model(p, 30);
            WarmStart start = warm_codes(p, 16);
            model.warm_start(start);

            // Start on the side towards which the held code drifts
            double start_ps = model.dco_hz() > 16 * p.reference_hz ? 20.0 : -20.0;
            model.set_start_phase(start_ps);
            model.knobs().hold_fine = hold;
            model.run(28);
            std::string detail;
            bool judged = locked_28(model.trace(), p.tau_ps(start.line), start_ps, detail);
            progress(format("  %s, fine %s, start %+.0f ps: %s, %s", name, hold ? "held" : "free", start_ps,
                            judged ? "locked" : "not locked", detail.c_str()));
            if (hold) verdict.expect(!judged, format("%s: the held fine code was judged locked (%s)", name, detail.c_str()));
            else verdict.expect(judged, format("%s: the free loop was judged not locked (%s)", name, detail.c_str()));
        }
    }
    return verdict;
}

// Dither step held at its design value, step 8 (R38, R47)
Verdict dither_design_value()
{
    Verdict verdict;
    const Parameters& p = corner("tt");
    LoopModel model(p, 40);
    model.run(4);
    int after_reset = model.read_register(DITHER);
    progress(format("  DITHER %d/16 code after reset", after_reset));
    verdict.expect(after_reset == DITHER_RESET, format("DITHER reads %d after reset, not %d", after_reset, DITHER_RESET));

    // Cold start to lock
    cold_start(model, 16);
    long locked = run_to_lock(model, 0, LOCK_LIMIT);
    if (locked < 0) throw Refused(format("the cold start did not lock (STATUS 0x%04x)", status(model)));
    int at_lock = model.read_register(DITHER);
    progress(format("  DITHER %d/16 code at LOCKED, %ld cycles after the start", at_lock, locked));
    verdict.expect(at_lock == DITHER_RESET, format("DITHER reads %d at LOCKED", at_lock));

    // Hold lock past two 4,096-cycle windows
    bool held = true, flagged = false;
    for (long i = 0; i < 2 * 4096 + 512; ++i) {
        held = step(model).locked && held;
        flagged = flagged || (status(model) & RESERVED_BIT);
    }
    int late = model.read_register(DITHER);
    progress(format("  DITHER %d/16 code after %d locked cycles, LOCKED %s", late, 2 * 4096 + 512, held ? "held" : "fell"));
    verdict.expect(held, "LOCKED fell");
    verdict.expect(late == DITHER_RESET, format("DITHER moved to %d while locked", late));
    verdict.expect(!flagged, "STATUS bit 15 set");
    return verdict;
}

// Warm start with q* on a half-integer code and the sign balance point moved with it
//   The alignment would otherwise pull q* back to the balance point. The bandwidth command of
//   rinwin-model moves both the same way.
struct HalfInteger {
    Parameters parameters;
    WarmStart start;
    double target;
};

HalfInteger half_integer(const Parameters& p, int n, int codes_up)
{
    HalfInteger result{p, warm_codes(p, n), 0.0};
    double natural = double(result.start.target) / target_steps_per_code;
    result.target = std::floor(natural) + 0.5 + codes_up;
    result.start.target = int(std::lround(target_steps_per_code * result.target));
    result.parameters.sign_balance_ps += (result.target - natural) * p.tau_ps(result.start.line);
    return result;
}

// Loss of lock on a half-integer q*, step 6 (R44)
//   A k = 3 window reads 2.5 codes below a half-integer q* at ss, N = 24, against P/4 = 2.375.
Verdict half_integer_lock()
{
    Verdict verdict;
    const Parameters& fitted = corner("ss_fitted");
    if (!fitted.noise_known()) throw Refused("the fitted ss parameters carry no noise figures");
    int n = 24;
    for (int codes_up : {-1, 0, 1}) {
        HalfInteger shifted = half_integer(fitted, n, codes_up);
        LoopModel model(shifted.parameters, uint64_t(4400 + codes_up));
        model.set_noise(true);
        model.warm_start(shifted.start);
        model.set_start_phase(0.0);
        long rose = run_to_lock(model, model.cycle(), 200);
        double chosen = shifted.target;
        std::string label = format("q* %.2f codes", chosen);
        if (rose < 0) {
            verdict.expect(false, label + ": the warm start did not lock");
            continue;
        }

        // Hold LOCKED through 65,536 cycles, counting the runs of four cycles with |q - q*| > P/4
        // that a loss of lock judged without k s would take as lost
        long fell = -1, runs = 0;
        int beyond = 0;
        double period = model.read_register(PERIOD) / 4.0;
        for (long i = 0; i < 65536; ++i) {
            const CycleTrace& row = step(model);
            if (!row.locked && fell < 0) fell = i;
            beyond = std::fabs(row.q - chosen) > period / 4 ? beyond + 1 : 0;
            if (beyond == 4) {
                ++runs;
                beyond = 0;
            }
            if (i % 4096 == 4095) model.clear_trace();
        }
        int flags = status(model);
        progress(format("  %s, P %.2f codes: %ld runs of four with |q - q*| > P/4, LOCKED %s, STATUS 0x%04x",
                        label.c_str(), period, runs, fell < 0 ? "held" : "fell", flags));
        verdict.expect(fell < 0, format("%s: LOCKED fell %ld cycles into the run", label.c_str(), fell));
        verdict.expect(!(flags & LOL_BIT), label + ": LOL set");
    }
    return verdict;
}

// Background alignment comes to rest, step 8 (R35, R45)
//   q* starts half a code either side of the warm start's own. Both runs must come to rest
//   within four sixteenths of each other, about the width of the dead band at the noiseless
//   slope of 35 or more counts a step, and then hold TARGET still.
Verdict alignment_rest()
{
    Verdict verdict;
    constexpr int settle_windows = 128;
    constexpr int still_windows = 16;
    constexpr int rest_spread = 4;
    for (const char* name : {"tt", "ss", "ff"}) {
        const Parameters& p = corner(name);
        for (int n : {12, 16, 20, 24}) {
            std::vector<int> rests;
            for (int offset : {-8, 8}) {
                LoopModel model(p, uint64_t(600 + n));
                WarmStart start = warm_codes(p, n);
                int natural = start.target;
                start.target += offset;
                model.warm_start(start);
                model.set_start_phase(0.0);
                model.run(256L * settle_windows);
                int settled = model.read_register(TARGET);
                rests.push_back(settled);

                int moves = 0, previous = settled;
                bool held = true;
                for (int window = 0; window < still_windows; ++window) {
                    model.clear_trace();
                    model.run(256);
                    int now = model.read_register(TARGET);
                    moves += now != previous;
                    previous = now;
                    for (const auto& row : model.trace()) held = held && row.locked;
                }
                std::string label = format("%s N = %d, q* from %+d/16", name, n, offset);
                progress(format("  %s: TARGET %d -> %d after %d windows (warm start's %d), %d moves in the next %d",
                                label.c_str(), start.target, settled, settle_windows, natural, moves, still_windows));
                verdict.expect(held, label + ": LOCKED fell");
                verdict.expect(moves == 0, format("%s: TARGET moved %d times in %d windows", label.c_str(), moves,
                                                  still_windows));
            }
            verdict.expect(std::abs(rests[0] - rests[1]) <= rest_spread,
                           format("%s N = %d: TARGET rests at %d and %d from the two sides", name, n, rests[0],
                                  rests[1]));
        }
    }
    return verdict;
}

// Sign count against q*, step 8 (R45)
//   q* can't move before the fourth 256-cycle window after LOCKED has ended, so the early
//   decisions are counted at a fixed q* from cycle 128 to 1023 after it and scaled to one window. The count
//   must fall as q* rises through the balance point. The slope there, in counts a sixteenth
//   of a code, is what the dead band is sized against.
Verdict alignment_slope()
{
    Verdict verdict;
    constexpr int offsets = 8;
    struct Setting {
        const char* name;
        bool noise;
    };
    for (const Setting& setting : {Setting{"tt", false}, Setting{"ss", false}, Setting{"ff", false},
                                   Setting{"ss_fitted", true}}) {
        const Parameters& p = corner(setting.name);
        if (setting.noise && !p.noise_known()) throw Refused("the fitted ss parameters carry no noise figures");
        std::vector<double> slopes;
        for (int n : {12, 16, 20, 24}) {
            std::vector<double> counts;
            for (int offset = -offsets; offset <= offsets; ++offset) {
                double sum = 0;
                for (uint64_t seed : {1u, 2u}) {
                    LoopModel model(p, 900 + 40 * seed + n);
                    model.set_noise(setting.noise);
                    WarmStart start = warm_codes(p, n);
                    start.target += offset;
                    model.warm_start(start);
                    model.set_start_phase(0.0);
                    long rose = run_to_lock(model, 0, 200);
                    if (rose < 0) throw Refused(format("%s N = %d: the warm start did not lock", setting.name, n));
                    model.clear_trace();
                    model.run(1024);
                    int early = 0, samples = 0;
                    for (const auto& row : model.trace()) {
                        if (row.cycle < rose + 128) continue;
                        early += row.sign_seen;
                        ++samples;
                    }
                    sum += early * 256.0 / samples;
                }
                counts.push_back(sum / 2);
            }

            // Take the slope across the balance point
            double slope = NAN;
            for (size_t i = 0; i + 1 < counts.size(); ++i)
                if (counts[i] >= 128 && counts[i + 1] < 128) slope = counts[i] - counts[i + 1];
            std::string label = format("%s%s N = %d", setting.name, setting.noise ? " with noise" : "", n);
            progress(format("  %s: %.0f counts a sixteenth of a code at the balance point (%.0f at q* %+d/16, %.0f at %+d/16)",
                            label.c_str(), slope, counts.front(), -offsets, counts.back(), offsets));
            verdict.expect(std::isfinite(slope), label + ": the count never crosses half a window");
            verdict.expect(counts.front() > counts.back(), label + ": the count does not fall as q* rises");
            if (std::isfinite(slope)) slopes.push_back(slope);
        }
        if (!slopes.empty())
            progress(format("  %s%s: %.0f to %.0f counts a sixteenth of a code", setting.name,
                            setting.noise ? " with noise" : "", *std::min_element(slopes.begin(), slopes.end()),
                            *std::max_element(slopes.begin(), slopes.end())));
    }
    return verdict;
}

// Cold starts at ff across the sign decision's arming point (R40)
//   A DCO edge earlier than the arming point reads as late. Each start places the DCO edge at
//   the phase under test both at reset and again as the bang-bang pull begins, which is where
//   the sign first steers the DCO.
Verdict arming_point()
{
    Verdict verdict;
    const Parameters& p = corner("ff");
    for (int n : {12, 16, 20, 24})
        for (double side : {-6.0, -3.0, -1.0, 1.0, 3.0, 6.0}) {
            double start_ps = -p.sign_arm_ps + side;
            std::string label = format("ff N = %d, edge at %+.0f ps", n, start_ps);
            LoopModel model(p, uint64_t(800 + n));
            model.set_start_phase(start_ps);
            cold_start(model, n);
            if (run_to_state(model, BANG_BANG, LOCK_LIMIT) < 0) {
                verdict.expect(false, label + ": the sequencer never reached the bang-bang pull");
                continue;
            }
            model.set_start_phase(start_ps);
            judge_lock(verdict, model, n, 0, LOCK_LIMIT, label);
            verdict.expect(!(status(model) & CAL_FAIL_BIT), label + ": CAL_FAIL set");
        }
    return verdict;
}

// Read-modify-write of N (R33)
Verdict rewritten_n()
{
    Verdict verdict;
    const Parameters& p = corner("tt");
    LoopModel model(p, 33);
    warm_lock(model, 16);
    model.run(32);
    int word = model.read_register(CTRL);
    verdict.expect(word & 0x4, "the warm bit does not read back set before the write");
    model.write_register(CTRL, uint16_t((word & ~0x1f0) | 17 << 4));
    long written = model.cycle();

    bool started = false, wrong = false;
    long cycles = -1;
    while (model.cycle() - written < LOCK_LIMIT) {
        const CycleTrace& row = step(model);
        if (model.cycle() - written <= 8) started = started || (row.band == 64 && row.fine == 512);
        if (row.locked && model.cycle() - written > 2) {
            wrong = std::fabs(row.dco_hz / p.reference_hz - 17) > 0.5;
            cycles = model.cycle() - written;
            break;
        }
    }
    verdict.expect(started, "no cold start (band 64, fine 512) within 8 cycles");
    verdict.expect(!wrong, "LOCKED rose away from 17 f_ref");
    verdict.expect(cycles >= 0, format("not locked at N = 17 within %ld cycles (STATUS 0x%04x)", LOCK_LIMIT,
                                       status(model)));
    if (cycles >= 0) {
        Settled settled = settle(model, 17);
        progress(format("  relocked at N = 17 after %ld cycles, %+.2f DCO cycles over %ld", cycles, settled.cycles_off,
                        SETTLE_CYCLES));
        verdict.expect(settled.held && std::fabs(settled.cycles_off) < 0.5, "not held at 17 f_ref");
    }
    return verdict;
}

// Integral path, loop filter
// A proportional path alone would hold the phase r / alpha, over a quarter period here.
Verdict integral_path()
{
    Verdict verdict;
    const Parameters& p = corner("tt");
    for (double residual : {0.02, -0.02}) {
        LoopModel model(p, 50);
        warm_lock(model, 16);
        model.run(256);
        double before = 0;
        for (size_t i = model.trace().size() - 64; i < model.trace().size(); ++i) before += model.trace()[i].phase_ps / 64;
        int integrator = model.read_register(INTEGRATOR);
        double per_code = model.read_register(GAIN) / 65536.0;

        model.knobs().residual = residual;
        model.clear_trace();
        model.run(1536);
        bool held = true;
        double after = 0;
        for (const auto& row : model.trace()) held = held && row.locked;
        for (size_t i = model.trace().size() - 64; i < model.trace().size(); ++i) after += model.trace()[i].phase_ps / 64;
        double moved = (model.read_register(INTEGRATOR) - integrator) / 64.0;
        double expected = -residual / per_code;
        progress(format("  residual %+.2f: phase %+.2f -> %+.2f ps, integrator moved %+.1f codes (expected %+.1f)",
                        residual, before, after, moved, expected));
        verdict.expect(held, format("residual %+.2f: LOCKED fell", residual));
        verdict.expect(std::fabs(after - before) <= p.tau_ps(p.warm_line_select()) / 2,
                       format("residual %+.2f: phase moved %+.2f ps", residual, after - before));
        verdict.expect(std::fabs(moved - expected) <= 0.25 * std::fabs(expected),
                       format("residual %+.2f: integrator moved %+.1f codes, expected %+.1f", residual, moved, expected));
    }
    return verdict;
}

// Line select at both ends of tau (R53, R67)
//   The slow line's tau at select 3 is 24 ps, about what doubled wires give at ss, and the fast
//   line's is 8.9 ps, as at ff. The K estimate runs at select 3, and every cold start must lock
//   with LINE at the one select that holds tau within 8 to 14 ps.
Verdict line_select_extremes()
{
    Verdict verdict;
    struct Setting {
        const char* name;
        int expected;
    };
    for (const Setting& setting : {Setting{"ss_slow_line", 0}, Setting{"ff", 3}}) {
        const Parameters& p = corner(setting.name);
        for (int n : {12, 16, 20, 24})
            for (int phase = 0; phase < 2; ++phase) {
                std::string label = format("%s N = %d, start phase %d/2", setting.name, n, phase);
                LoopModel model(p, uint64_t(1200 + 4 * n + phase));
                model.set_start_phase(phase * 1e12 / (n * p.reference_hz) / 2);
                cold_start(model, n);
                judge_lock(verdict, model, n, 0, LOCK_LIMIT, label);

                // Check the select of the K estimate's windows and the one chosen
                bool estimated = false, estimated_at_3 = true;
                for (const auto& row : model.trace())
                    if (row.state == GAIN_ESTIMATE) {
                        estimated = true;
                        estimated_at_3 = estimated_at_3 && row.line == 3;
                    }
                int line = model.read_register(LINE) & 0x3;
                double tau = p.tau_ps(line);
                progress(format("  %s: LINE %d, tau %.2f ps", label.c_str(), line, tau));
                verdict.expect(estimated, label + ": no K estimate seen");
                verdict.expect(estimated_at_3, label + ": a K estimate window ran at a select other than 3");
                verdict.expect(line == setting.expected,
                               format("%s: LINE %d, expected %d", label.c_str(), line, setting.expected));
                verdict.expect(tau >= tau_low_ps && tau <= tau_high_ps,
                               format("%s: tau %.2f ps at LINE %d, outside 8 to 14 ps", label.c_str(), tau, line));
                verdict.expect(model.trace().back().line == line,
                               format("%s: the line ran at select %d, LINE reads %d", label.c_str(),
                                      model.trace().back().line, line));
            }
    }
    return verdict;
}

// Scale the DCO so that one code runs at a given frequency
Parameters scaled_dco(const Parameters& base, int band, int fine, double hz)
{
    Parameters p = base;
    double factor = hz / p.dco_hz(band, fine);
    for (auto& point : p.dco) point.hz *= factor;
    return p;
}

// Follow a start that must end in CAL_FAIL with the sequencer stopped and no LOCKED
//   Restarts are counted as entries to the band search after the first.
void judge_stop(Verdict& verdict, const Parameters& p, int n, uint64_t seed, long limit, const std::string& label)
{
    LoopModel model(p, seed);
    cold_start(model, n);
    int searches = 1, previous = BAND_SEARCH, still = 0;
    long pulses = 0, stopped = -1;
    bool was_locked = false;
    while (model.cycle() < limit) {
        const CycleTrace& row = step(model);
        pulses += row.locked && !was_locked;
        was_locked = row.locked;
        if (row.state == BAND_SEARCH && previous != BAND_SEARCH) ++searches;
        still = row.state == IDLE ? still + 1 : 0;
        if (still == 1) stopped = model.cycle();
        previous = row.state;
        if (still >= 256) break;
    }
    int flags = status(model);
    progress(format("  %s: STATUS 0x%04x, %d band searches, %ld LOCKED pulses, stopped at cycle %ld", label.c_str(),
                    flags, searches, pulses, stopped));
    verdict.expect(flags & CAL_FAIL_BIT, format("%s: CAL_FAIL not set in %ld cycles", label.c_str(), model.cycle()));
    verdict.expect(still >= 256, format("%s: the sequencer did not stop (state %d)", label.c_str(), (flags >> 4) & 0xf));
    verdict.expect(pulses == 0, format("%s: LOCKED rose %ld times", label.c_str(), pulses));
    verdict.expect(searches <= 2, format("%s: %d band searches", label.c_str(), searches));
}

// Target beyond the DCO's reach (R55)
//   The fastest code runs at 5.83 GHz for N = 24, and the slowest at 3.53 GHz for N = 12.
Verdict out_of_reach()
{
    Verdict verdict;
    const Parameters& p = corner("tt");
    Parameters fast = scaled_dco(p, 0, 1023, 5.83e9);
    Parameters slow = scaled_dco(p, 127, 0, 3.53e9);
    progress(format("  fastest code %.3f GHz for N = 24, slowest code %.3f GHz for N = 12", fast.dco_hz(0, 1023) / 1e9,
                    slow.dco_hz(127, 0) / 1e9));
    judge_stop(verdict, fast, 24, 55, 20000, "N = 24, fastest code below 24 f_ref");
    judge_stop(verdict, slow, 12, 56, 20000, "N = 12, slowest code above 12 f_ref");
    return verdict;
}

// Calibrated fine code inside the rail margin on an end band (R56)
Verdict rail_margin()
{
    Verdict verdict;
    Parameters p = scaled_dco(corner("tt"), 127, 12, 3.0e9);
    progress(format("  band 127 spans %.3f to %.3f GHz, 3.0 GHz at fine 12", p.dco_hz(127, 0) / 1e9,
                    p.dco_hz(127, 1023) / 1e9));
    judge_stop(verdict, p, 12, 57, 20000, "N = 12, 3.0 GHz on band 127 at fine 12");
    return verdict;
}

// False lock caught by the count that starts with the -s0/K correction (R65)
//   From the correction on the DCO runs a whole period a cycle off N, which the TDC can't see,
//   so the calibration and the loop run as if at N. The count must end the start before
//   LOCKED, within its 128 cycles and a few more, and the release must relock at N. A DCO that
//   is off at every correction must stop with CAL_FAIL at the second count.
Verdict early_count_check()
{
    Verdict verdict;
    const Parameters& p = corner("tt");
    int counted = 0;
    for (int n : {12, 16, 24}) {
        for (int offset : {-1, 1}) {
            std::string label = format("N = %d, DCO at N %+d from the correction", n, offset);
            LoopModel model(p, uint64_t(650 + 2 * n + offset));
            cold_start(model, n);
            long corrected = run_to_state(model, BANG_BANG, LOCK_LIMIT);
            if (corrected < 0) throw Refused(label + ": no bang-bang pull within the lock limit");
            model.knobs().residual = offset;
            bool locked = false, restarted = false;
            int previous = BANG_BANG;
            long stopped = -1;
            while (model.cycle() - corrected < 400) {
                const CycleTrace& row = step(model);
                locked = locked || row.locked;
                if (row.state == IDLE && stopped < 0) stopped = model.cycle() - corrected;
                if (row.state == BAND_SEARCH && previous != BAND_SEARCH) {
                    restarted = true;
                    break;
                }
                previous = row.state;
            }
            long after = model.cycle() - corrected;
            int count = model.read_register(COUNT);
            progress(format("  %s: COUNT %d against %d +- 1, %s %ld cycles after the correction, STATUS 0x%04x",
                            label.c_str(), count, 32 * n, restarted ? "restarted" : "no restart", after, status(model)));
            verdict.expect(!locked, label + ": LOCKED rose");

            // Accept a calibration that refuses the start before its count ends
            //   A DCO a period off can fail the crossing check first, which stops with CAL_FAIL.
            bool refused = !restarted && (status(model) & CAL_FAIL_BIT) && stopped >= 0 && stopped < 128;
            if (refused) {
                progress(format("  %s: the calibration refused the start %ld cycles after the correction", label.c_str(),
                                stopped));
                continue;
            }
            ++counted;
            verdict.expect(restarted && after <= 140,
                           format("%s: no restart within 140 cycles of the correction", label.c_str()));
            verdict.expect(std::abs(count - 32 * n) > 1, format("%s: COUNT %d passes", label.c_str(), count));
            if (restarted && !locked) {
                model.knobs() = Knobs{};
                judge_lock(verdict, model, n, model.cycle(), LOCK_LIMIT, label + ", relock");
                verdict.expect(!(status(model) & CAL_FAIL_BIT), label + ": CAL_FAIL set");
            }
        }
    }

    verdict.expect(counted >= 4, format("only %d of 6 starts reached the count", counted));

    // Put the DCO a period a cycle off at every correction and expect CAL_FAIL at the second count (R55)
    for (int offset : {-1, 1}) {
        std::string label = format("N = 16, DCO at N %+d from every correction", offset);
        LoopModel model(p, uint64_t(690 + offset));
        cold_start(model, 16);
        int previous = BAND_SEARCH, searches = 1, still = 0;
        bool locked = false;
        while (model.cycle() < 4 * LOCK_LIMIT && still < 256) {
            const CycleTrace& row = step(model);
            locked = locked || row.locked;
            if (row.state == BANG_BANG && previous != BANG_BANG) model.knobs().residual = offset;
            if (row.state == BAND_SEARCH && previous != BAND_SEARCH) {
                model.knobs().residual = 0.0;
                ++searches;
            }
            still = row.state == IDLE ? still + 1 : 0;
            previous = row.state;
        }
        int flags = status(model);
        progress(format("  %s: STATUS 0x%04x after %ld cycles, %d band searches", label.c_str(), flags, model.cycle(),
                        searches));
        verdict.expect(!locked, label + ": LOCKED rose");
        verdict.expect(flags & CAL_FAIL_BIT, label + ": CAL_FAIL not set");
        verdict.expect(still >= 256, label + ": the sequencer did not stop");
        verdict.expect(searches == 2, format("%s: %d band searches, not 2", label.c_str(), searches));
    }
    return verdict;
}

// Drift left after the correction, in the bang-bang pull (R58)
//   Noise leaves the edge drifting 0.5 to 0.9 ps a cycle as the pull begins. The drift is
//   added here as a fixed offset from the correction on, both ways, at ss N = 22 and at ff
//   N = 12 to 15, where the arming point lies closest to the reference edge.
Verdict bang_bang_drift()
{
    Verdict verdict;
    struct Setting {
        const char* name;
        int n_low;
        int n_high;
    };
    for (const Setting& setting : {Setting{"ss", 22, 22}, Setting{"ff", 12, 15}}) {
        const Parameters& p = corner(setting.name);
        for (double drift_ps : {-1.2, -0.9, -0.5, 0.5, 0.9, 1.2}) {
            int failed = 0, starts = 0;
            for (int n = setting.n_low; n <= setting.n_high; ++n) {
                double period_ps = 1e12 / (n * p.reference_hz);
                for (int phase = 0; phase < 32; ++phase) {
                    std::string label = format("%s N = %d, drift %+.1f ps a cycle, start phase %d/32", setting.name,
                                               n, drift_ps, phase);
                    Verdict one;
                    LoopModel model(p, uint64_t(3000 + 64 * n + phase));
                    model.set_start_phase(phase * period_ps / 32);
                    cold_start(model, n);
                    ++starts;
                    if (run_to_state(model, BANG_BANG, LOCK_LIMIT) < 0) {
                        one.expect(false, label + ": the sequencer never reached the bang-bang pull");
                    } else {
                        model.knobs().residual = -drift_ps / period_ps;
                        judge_lock(one, model, n, 0, LOCK_LIMIT, label);
                        one.expect(!(status(model) & CAL_FAIL_BIT), label + ": CAL_FAIL set");
                    }
                    if (!one.passed) {
                        ++failed;
                        verdict.expect(false, one.reason);
                    }
                }
            }
            progress(format("  %s, drift %+.1f ps a cycle: %d of %d cold starts did not lock", setting.name, drift_ps,
                            failed, starts));
        }
    }
    return verdict;
}

struct Case {
    int number;
    std::string name;
    std::function<Verdict()> run;
};

} // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: rinwin-logic-bench PARAMETER_FOLDER [CASE_NAME ...]\n");
        return 2;
    }
    std::string folder = argv[1];
    std::vector<std::string> only(argv + 2, argv + argc);

    // Load every corner's parameters
    try {
        for (const char* name : {"tt", "ss", "ff", "ss_fitted", "ss_slow_line"}) {
            corners[name] = Parameters::load(folder + "/" + name + ".txt");
            const Parameters& p = corners[name];
            progress(format("parameters %s: tau %.2f, %.2f, %.2f and %.2f ps at line selects 0 to 3, dither step %.2f ps at "
                            "select %d",
                            name, p.tau_ps(0), p.tau_ps(1), p.tau_ps(2), p.tau_ps(3), p.dither_step_ps(),
                            p.transfer_select));
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic: error: %s\n", error.what());
        return 2;
    }
    if (!LoopModel::has_dither_port()) progress("the control has no dither port, so the model draws k = 0");

    const std::vector<Case> cases = {
        {1, "cold_start", cold_starts},
        {2, "calibration_failure", calibration_failure},
        {3, "false_lock", false_lock},
        {4, "subharmonic", subharmonic},
        {5, "new_n_while_locked", new_n_while_locked},
        {6, "invalid_n", invalid_n},
        {7, "residual_and_gain", residual_and_gain},
        {8, "clamped_sweep", clamped_sweep},
        {9, "late_sign", late_sign},
        {10, "held_fine", held_fine},
        {11, "dither_design_value", dither_design_value},
        {12, "rewritten_n", rewritten_n},
        {13, "integral_path", integral_path},
        {14, "noisy_cold_start", noisy_cold_starts},
        {15, "half_integer_lock", half_integer_lock},
        {16, "alignment_rest", alignment_rest},
        {17, "arming_point", arming_point},
        {18, "alignment_slope", alignment_slope},
        {19, "bang_bang_pull", bang_bang_pull},
        {20, "line_select", line_select_extremes},
        {21, "out_of_reach", out_of_reach},
        {22, "rail_margin", rail_margin},
        {23, "early_count_check", early_count_check},
        {24, "bang_bang_drift", bang_bang_drift},
    };

    int failures = 0, finished = 0;
    std::vector<std::string> lines;
    for (const Case& item : cases) {
        if (!only.empty() && std::find(only.begin(), only.end(), item.name) == only.end()) continue;
        progress(format("case %d %s", item.number, item.name.c_str()));
        std::string line;
        try {
            Verdict verdict = item.run();
            ++finished;
            if (verdict.passed) {
                line = "pass";
            } else {
                ++failures;
                line = "miss: " + verdict.reason;
            }
        } catch (const Refused& error) {
            ++failures;
            line = std::string("miss, not run to the end: ") + error.what();
        } catch (const std::exception& error) {
            ++failures;
            line = std::string("miss, stopped by an error: ") + error.what();
        }
        progress(format("case %d %s: %s", item.number, item.name.c_str(), line.c_str()));
        lines.push_back(format("case %2d %-20s %s", item.number, item.name.c_str(), line.c_str()));
    }

    // Report
    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", finished);
    for (const auto& line : lines) std::printf("%s\n", line.c_str());
    return 0;
}
