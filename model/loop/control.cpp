// Verilated control
#include "loop/control.hpp"

#include "Vrinwin_control.h"
#include "verilated.h"

#include <array>

namespace rinwin {

struct Control::Impl {
    VerilatedContext context;
    std::unique_ptr<Vrinwin_control> top;

    Impl() : top(std::make_unique<Vrinwin_control>(&context, "control")) {}

    void apply(const ControlInputs& inputs)
    {
        top->rst_n = inputs.rst_n;
        top->tdc_q = inputs.tdc_q;
        top->tdc_sign = inputs.tdc_sign;
        top->count = inputs.count & 0xfff;
        top->reg_addr = inputs.reg_addr & 0xf;
        top->reg_wdata = inputs.reg_wdata & 0xffff;
        top->reg_write = inputs.reg_write;
    }

    ControlOutputs read() const
    {
        ControlOutputs out;
        out.reg_rdata = top->reg_rdata;
        out.band = top->band;
        out.fine = top->fine;
        out.trim = top->trim;
#ifdef RINWIN_HAS_DITHER
        out.dither = top->dither;
#endif
        out.line = top->line;
        out.dco_en = top->dco_en;
        out.div_en = top->div_en;
        out.div_ratio = top->div_ratio;
        out.count_en = top->count_en;
        out.count_clr = top->count_clr;
        out.locked = top->locked;
        return out;
    }
};

Control::Control() : impl_(std::make_unique<Impl>())
{
    impl_->top->clk = 0;
    impl_->top->eval();
}

Control::~Control()
{
    impl_->top->final();
}

ControlOutputs Control::settle(const ControlInputs& inputs)
{
    impl_->apply(inputs);
    impl_->top->eval();
    return impl_->read();
}

ControlOutputs Control::clock(const ControlInputs& inputs)
{
    impl_->apply(inputs);
    impl_->top->clk = 0;
    impl_->top->eval();
    impl_->top->clk = 1;
    impl_->top->eval();
    impl_->top->clk = 0;
    impl_->top->eval();
    return impl_->read();
}

int Control::reset_value(int address)
{
    // Read every register of one control held in reset, once, since a warm start takes several
    // The new context becomes the thread's own, so the caller's is restored for the models
    // that are still alive.
    static const std::array<int, 16> words = [] {
        std::array<int, 16> read{};
        VerilatedContext* caller = Verilated::threadContextp();
        auto held = std::make_unique<Impl>();
        ControlInputs inputs;

        // Clock the reset through its synchroniser
        held->apply(inputs);
        for (int edge = 0; edge < 3; ++edge) {
            held->top->clk = 1;
            held->top->eval();
            held->top->clk = 0;
            held->top->eval();
        }
        for (int i = 0; i < 16; ++i) {
            inputs.reg_addr = i;
            held->apply(inputs);
            held->top->eval();
            read[size_t(i)] = held->read().reg_rdata;
        }
        held->top->final();
        held.reset();
        Verilated::threadContextp(caller);
        return read;
    }();
    return words[size_t(address & 0xf)];
}

bool Control::has_dither()
{
#ifdef RINWIN_HAS_DITHER
    return true;
#else
    return false;
#endif
}

} // namespace rinwin
