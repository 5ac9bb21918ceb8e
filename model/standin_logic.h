#pragma once

#include "logic.h"

// A small sequencer in C++ that follows the planned sequences, used to develop the model before the
// Verilated sscg_logic exists; its register map is its own (ratio at address 0)
class StandInLogic : public Logic {
public:
    StandInLogic();
    void evaluate(const LogicInputs& inputs) override;
    LogicOutputs outputs() const override { return out_; }
    const char* name() const override { return "stand-in"; }

private:
    enum class State { reset, park, search, close, wide, servo, shift, spreading, standby, wake };
    void clock(const LogicInputs& in);
    void enter(State state);
    void close_loop();
    void triangle_tick();

    LogicOutputs out_;
    State state_ = State::reset;
    bool last_clk_ = false, last_feedback_ = false;
    bool standby_sync_[2] = {false, false};
    bool status_sync_[2][4] = {};
    int cycles_ = 0;
    int feedback_count_ = 0;
    bool valid_ = false;

    // Band search
    int search_bit_ = 4, search_band_ = 0, count_window_ = 0;
    // Pump trim
    int trim_bit_ = 4, trim_code_ = 0, trim_cycle_ = 0;
    bool trim_done_ = false;
    // Lock and its monitor
    int window_run_ = 0, period_count_ = 0;
    // Triangle timer and servo
    int triangle_cycle_ = 0, servo_bit_ = 5, servo_code_ = 0, ramp_periods_ = 0, depth_code_ = 0;
    bool upper_beyond_ = false;
};
