#include <memory>

#include "Vsscg_logic.h"
#include "scenarios.h"
#include "verilated.h"

const int RATIO_ADDRESS = 0;

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>()), top_(new Vsscg_logic(context_.get())) {
        top_->eval();
    }
    ~VerilatedLogic() override { top_->final(); }

    void evaluate(const LogicInputs& in) override {
        top_->clk = in.clk;
        top_->reset_n = in.reset_n;
        top_->standby = in.standby;
        top_->psel = in.psel;
        top_->penable = in.penable;
        top_->pwrite = in.pwrite;
        top_->paddr = in.paddr;
        top_->pwdata = in.pwdata;
        top_->lead = in.lead;
        top_->in_window = in.in_window;
        top_->pump_high = in.pump_high;
        top_->beyond = in.beyond;
        top_->feedback = in.feedback;
        top_->eval();
    }

    LogicOutputs outputs() const override {
        LogicOutputs out;
        out.prdata = top_->prdata;
        out.pready = top_->pready;
        out.locked = top_->locked;
        out.spreading = top_->spreading;
        out.halver_reset = top_->halver_reset;
        out.pfd_reset = top_->pfd_reset;
        out.gear = top_->gear;
        out.trim = top_->trim;
        out.calibrate = top_->calibrate;
        out.pump_strobe = top_->pump_strobe;
        out.pump_enable = top_->pump_enable;
        out.preset = top_->preset;
        out.enable = top_->enable;
        out.spread_on = top_->spread_on;
        out.band = top_->band;
        out.run = top_->run;
        out.ratio = top_->ratio;
        out.divider_run = top_->divider_run;
        out.ramp_up = top_->ramp_up;
        out.triangle_run = top_->triangle_run;
        out.centre = top_->centre;
        out.depth = top_->depth;
        out.balance = top_->balance;
        out.triangle_strobe = top_->triangle_strobe;
        return out;
    }

    const char* name() const override { return "sscg_logic"; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vsscg_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> make_logic() { return std::make_unique<VerilatedLogic>(); }
const char* logic_name() { return "sscg_logic (Verilated)"; }
