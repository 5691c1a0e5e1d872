// Verilated control
#include "loop/control.hpp"

#include "Vrinwin_control.h"
#include "verilated.h"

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

bool Control::has_dither()
{
#ifdef RINWIN_HAS_DITHER
    return true;
#else
    return false;
#endif
}

} // namespace rinwin
