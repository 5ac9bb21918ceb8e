#pragma once

struct LogicInputs {
    bool clk = false;
    bool reset_n = false;
    bool standby = false;
    bool psel = false, penable = false, pwrite = false;
    int paddr = 0, pwdata = 0;
    bool lead = false, in_window = false, pump_high = false, beyond = false, feedback = false;
};

struct LogicOutputs {
    int prdata = 0;
    bool pready = false;
    bool locked = false, spreading = false;
    bool halver_reset = true, pfd_reset = true;
    bool gear = true;
    int trim = 16;
    bool calibrate = false, pump_strobe = false, pump_enable = false, preset = false, enable = false;
    bool spread_on = false;
    int band = 0;
    bool run = false;
    int ratio = 16;
    bool divider_run = false;
    bool ramp_up = false, triangle_run = false, centre = true;
    int depth = 0, balance = 8;
    bool triangle_strobe = false;

    bool operator==(const LogicOutputs& other) const;
    bool operator!=(const LogicOutputs& other) const { return !(*this == other); }
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void evaluate(const LogicInputs& inputs) = 0;
    virtual LogicOutputs outputs() const = 0;
    virtual const char* name() const = 0;
};

// Holds every output at fixed levels, for runs that open the logic's loops (steps, tones)
class FixedLogic : public Logic {
public:
    explicit FixedLogic(const LogicOutputs& levels) : levels_(levels) {}
    void evaluate(const LogicInputs&) override {}
    LogicOutputs outputs() const override { return levels_; }
    const char* name() const override { return "fixed"; }
    LogicOutputs levels_;
};
