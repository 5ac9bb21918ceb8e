#include "standin_logic.h"

#include <algorithm>

namespace {

constexpr int PARK_CYCLES = 75;
constexpr int SEARCH_SETTLE_CYCLES = 8;
constexpr int TRIM_HOLD_CYCLES = 2, TRIM_INTEGRATE_CYCLES = 16, TRIM_DECIDE_CYCLES = 4;
constexpr int LOCK_CYCLES = 64;
constexpr int HALF_PERIOD = 768;
constexpr int WAKE_CYCLES = 25;
constexpr int RAMP_PERIODS = 10;
constexpr int COUNT_WINDOW = 4;

}  // namespace

StandInLogic::StandInLogic() { enter(State::reset); }

void StandInLogic::evaluate(const LogicInputs& in) {
    if (!in.reset_n) {
        enter(State::reset);
        valid_ = false;
        last_clk_ = in.clk;
        last_feedback_ = in.feedback;
        return;
    }
    if (in.feedback && !last_feedback_) ++feedback_count_;
    last_feedback_ = in.feedback;
    if (in.clk && !last_clk_) clock(in);
    last_clk_ = in.clk;
}

void StandInLogic::enter(State state) {
    state_ = state;
    cycles_ = 0;
    switch (state) {
    case State::reset: {
        const int ratio = out_.ratio;
        out_ = LogicOutputs();
        out_.ratio = ratio;
        break;
    }
    case State::park:
        out_.halver_reset = false;
        out_.pfd_reset = true;
        out_.enable = true;
        out_.preset = true;
        out_.gear = true;
        out_.pump_enable = false;
        out_.locked = out_.spreading = false;
        out_.spread_on = false;
        out_.centre = true;
        out_.triangle_run = false;
        out_.depth = 0;
        valid_ = false;
        break;
    case State::search:
        search_bit_ = 4;
        search_band_ = 0;
        out_.band = 1 << search_bit_;
        out_.run = true;
        out_.divider_run = true;
        feedback_count_ = 0;
        count_window_ = -SEARCH_SETTLE_CYCLES;
        trim_bit_ = 4;
        trim_code_ = 0;
        trim_cycle_ = 0;
        trim_done_ = false;
        out_.calibrate = true;
        out_.pump_enable = true;
        out_.pump_strobe = true;
        out_.trim = 1 << trim_bit_;
        break;
    default:
        break;
    }
}

void StandInLogic::close_loop() {
    out_.preset = false;
    out_.calibrate = false;
    out_.pump_strobe = false;
    out_.pfd_reset = true;
    out_.divider_run = false;
    out_.gear = true;
    out_.spread_on = false;
    out_.centre = true;
    out_.triangle_run = false;
    out_.locked = out_.spreading = false;
    enter(State::close);
}

void StandInLogic::triangle_tick() {
    // Reversal every 768 cycles after a 384-cycle first segment; strobe 2 cycles before each reversal
    ++triangle_cycle_;
    const int phase = (triangle_cycle_ + HALF_PERIOD / 2) % HALF_PERIOD;
    out_.triangle_strobe = phase == HALF_PERIOD - 2;
    if (phase == 0) out_.ramp_up = !out_.ramp_up;
}

void StandInLogic::clock(const LogicInputs& in) {
    standby_sync_[1] = standby_sync_[0];
    standby_sync_[0] = in.standby;
    const bool inputs[4] = {in.lead, in.in_window, in.pump_high, in.beyond};
    for (int k = 0; k < 4; ++k) {
        status_sync_[1][k] = status_sync_[0][k];
        status_sync_[0][k] = inputs[k];
    }
    const bool in_window = status_sync_[1][1], pump_high = status_sync_[1][2], beyond = status_sync_[1][3];
    const bool standby = standby_sync_[1];
    ++cycles_;

    out_.pready = true;
    if (in.psel && in.penable && in.pwrite && in.paddr == 0 && in.pwdata >= 16 && in.pwdata <= 32) {
        out_.ratio = in.pwdata;
        valid_ = false;
        if (state_ != State::reset && state_ != State::park && state_ != State::standby) {
            enter(State::park);
            return;
        }
    }

    if (standby && state_ != State::reset && state_ != State::standby) {
        if (state_ == State::park || state_ == State::search) valid_ = false;
        out_.run = false;
        out_.pfd_reset = true;
        out_.pump_enable = false;
        out_.calibrate = false;
        out_.preset = false;
        out_.divider_run = false;
        out_.enable = false;
        out_.centre = true;
        out_.triangle_run = false;
        out_.spread_on = false;
        out_.gear = true;
        out_.locked = out_.spreading = false;
        enter(State::standby);
        return;
    }

    switch (state_) {
    case State::reset:
        enter(State::park);
        break;

    case State::park:
        if (cycles_ >= PARK_CYCLES) enter(State::search);
        break;

    case State::search: {
        // Pump trim trials run beside the band search
        if (!trim_done_) {
            ++trim_cycle_;
            if (trim_cycle_ == TRIM_HOLD_CYCLES) out_.pump_strobe = false;
            if (trim_cycle_ == TRIM_HOLD_CYCLES + TRIM_INTEGRATE_CYCLES) out_.pump_strobe = true;
            if (trim_cycle_ == TRIM_HOLD_CYCLES + TRIM_INTEGRATE_CYCLES + TRIM_DECIDE_CYCLES) {
                if (pump_high) trim_code_ = out_.trim;
                trim_cycle_ = 0;
                if (trim_bit_ == 0) {
                    trim_done_ = true;
                    out_.trim = trim_code_;
                    out_.calibrate = false;
                    out_.pump_strobe = false;
                    out_.pump_enable = false;
                } else {
                    --trim_bit_;
                    out_.trim = trim_code_ | (1 << trim_bit_);
                }
            }
        }

        ++count_window_;
        if (count_window_ == 0) feedback_count_ = 0;
        const int length = search_bit_ >= 2 ? 64 : 128;
        if (count_window_ == length) {
            if (feedback_count_ >= length / 2) search_band_ = out_.band;
            if (search_bit_ == 0) {
                out_.band = search_band_;
                if (trim_done_) {
                    valid_ = true;
                    close_loop();
                }
                count_window_ = length;
                search_bit_ = -1;
            } else {
                --search_bit_;
                out_.band = search_band_ | (1 << search_bit_);
                count_window_ = -SEARCH_SETTLE_CYCLES;
            }
        }
        if (search_bit_ < 0 && trim_done_ && state_ == State::search) {
            valid_ = true;
            close_loop();
        }
        break;
    }

    case State::close:
        // divider_run is retimed on a ref_half rise within two cycles; the PFD opens after it
        if (cycles_ == 2) out_.divider_run = true;
        if (cycles_ == 4) {
            out_.pfd_reset = false;
            out_.pump_enable = true;
            window_run_ = 0;
            enter(State::wide);
        }
        break;

    case State::wide:
        window_run_ = in_window ? window_run_ + 1 : 0;
        if (window_run_ >= LOCK_CYCLES) {
            out_.locked = true;
            if (depth_code_ > 0) {
                ramp_periods_ = 0;
                triangle_cycle_ = 0;
                out_.gear = false;
                out_.spread_on = true;
                out_.centre = false;
                out_.triangle_run = true;
                out_.ramp_up = true;
                out_.depth = 0;
                enter(State::shift);
            } else {
                servo_bit_ = 5;
                servo_code_ = 0;
                triangle_cycle_ = 0;
                out_.depth = 1 << servo_bit_;
                out_.centre = false;
                out_.triangle_run = true;
                out_.ramp_up = true;
                enter(State::servo);
            }
        }
        break;

    case State::servo: {
        if (!in_window && cycles_ > 8) {
            // The wide gear's lock monitor runs through the search
            out_.locked = false;
            close_loop();
            break;
        }
        triangle_tick();
        const int phase = (triangle_cycle_ + HALF_PERIOD / 2) % HALF_PERIOD;
        if (phase == 2 && triangle_cycle_ < HALF_PERIOD) upper_beyond_ = beyond;
        if (triangle_cycle_ == 2 * HALF_PERIOD) {
            // Back at the centre after a whole period: judge the code by both peaks
            if (!(upper_beyond_ && beyond)) servo_code_ = out_.depth;
            triangle_cycle_ = 0;
            out_.ramp_up = true;
            if (servo_bit_ == 0) {
                depth_code_ = std::max(servo_code_, 1);
                out_.centre = true;
                out_.triangle_run = false;
                out_.depth = 0;
                ramp_periods_ = 0;
                out_.gear = false;
                out_.spread_on = true;
                out_.centre = false;
                out_.triangle_run = true;
                enter(State::shift);
            } else {
                --servo_bit_;
                out_.depth = servo_code_ | (1 << servo_bit_);
            }
        }
        break;
    }

    case State::shift:
    case State::spreading: {
        triangle_tick();
        const int phase = (triangle_cycle_ + HALF_PERIOD / 2) % HALF_PERIOD;
        // Depth steps only at centre crossings
        if (phase == HALF_PERIOD / 2 && ramp_periods_ < 2 * RAMP_PERIODS) {
            ++ramp_periods_;
            out_.depth = depth_code_ * ramp_periods_ / (2 * RAMP_PERIODS);
            if (ramp_periods_ == 2 * RAMP_PERIODS && state_ == State::shift) {
                out_.spreading = true;
                feedback_count_ = 0;
                period_count_ = 0;
                enter(State::spreading);
            }
        }
        if (state_ == State::spreading) {
            ++period_count_;
            if (period_count_ == 2 * HALF_PERIOD) {
                const int expected = HALF_PERIOD;
                if (std::abs(feedback_count_ - expected) > COUNT_WINDOW) {
                    out_.spreading = false;
                    out_.locked = false;
                    close_loop();
                    break;
                }
                feedback_count_ = 0;
                period_count_ = 0;
            }
        }
        break;
    }

    case State::standby:
        if (!standby) {
            if (!valid_) {
                enter(State::park);
                break;
            }
            out_.enable = true;
            enter(State::wake);
        }
        break;

    case State::wake:
        if (cycles_ == WAKE_CYCLES) {
            out_.run = true;
            close_loop();
        }
        break;
    }
}
