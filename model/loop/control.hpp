// Verilated control
#pragma once

#include <cstdint>
#include <memory>

namespace rinwin {

// Ports of rinwin_control that the model drives and reads
struct ControlInputs {
    bool rst_n = false;
    uint64_t tdc_q = 0;
    bool tdc_sign = false;
    int count = 0;
    int reg_addr = 0;
    int reg_wdata = 0;
    bool reg_write = false;
};

struct ControlOutputs {
    int reg_rdata = 0;
    int band = 0;
    int fine = 0;
    int trim = 0;
    int dither = 0;
    int line = 0;
    bool dco_en = false;
    bool div_en = false;
    int div_ratio = 0;
    bool count_en = false;
    bool count_clr = false;
    bool locked = false;
};

class Control {
public:
    Control();
    ~Control();

    // Settle the logic for new inputs, with or without a rising clock edge
    ControlOutputs settle(const ControlInputs& inputs);
    ControlOutputs clock(const ControlInputs& inputs);
    static bool has_dither();

    // Register word that the control reads back while held in reset
    static int reset_value(int address);

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

} // namespace rinwin
