#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace {

// Four-point Gauss-Legendre nodes and weights on [0, 1]
constexpr double NODES[4] = {0.0694318442029737, 0.3300094782075719, 0.6699905217924281, 0.9305681557970263};
constexpr double WEIGHTS[4] = {0.1739274225687269, 0.3260725774312731, 0.3260725774312731, 0.1739274225687269};

}  // namespace

bool LogicOutputs::operator==(const LogicOutputs& o) const {
    return prdata == o.prdata && pready == o.pready && locked == o.locked && spreading == o.spreading &&
           halver_reset == o.halver_reset && pfd_reset == o.pfd_reset && gear == o.gear && trim == o.trim &&
           calibrate == o.calibrate && pump_strobe == o.pump_strobe && pump_enable == o.pump_enable &&
           preset == o.preset && enable == o.enable && spread_on == o.spread_on && band == o.band && run == o.run &&
           ratio == o.ratio && divider_run == o.divider_run && ramp_up == o.ramp_up &&
           triangle_run == o.triangle_run && centre == o.centre && depth == o.depth && balance == o.balance &&
           triangle_strobe == o.triangle_strobe;
}

Loop::Loop(const Parameters& parameters, Logic& logic, int parity, const Reference& reference)
    : p_(parameters), logic_(logic), reference_(reference), parity_(parity) {
    leakage = p_.vctrl_leakage_a;
    pins_ = logic_.outputs();
    last_seen_ = pins_;
    reference_base_ = REFERENCE_PERIOD / 4;
    schedule(reference_base_, Kind::ref_rise);
}

void Loop::schedule(double time, Kind kind, int tag) {
    queue_.push(Event{time, order_++, kind, tag});
}

// SCENARIO CONTROLS

void Loop::run_until(double time) {
    while (time_ < time) step(time);
}

void Loop::set_reset_n(bool level) {
    inputs_.reset_n = level;
    evaluate_logic();
}

void Loop::set_standby(bool level) {
    inputs_.standby = level;
}

void Loop::apb(bool write, int address, int data) {
    apb_queue_.push_back(ApbTransfer{write, address, data});
}

void Loop::drive_apb(const LogicOutputs& before_edge) {
    // Called after each rising clk edge: set up the pins for the next edge
    if (apb_phase_ == 2 && before_edge.pready) {
        if (!apb_queue_.front().write) last_read_ = before_edge.prdata;
        apb_queue_.pop_front();
        apb_phase_ = 0;
        inputs_.psel = inputs_.penable = false;
    }
    if (apb_phase_ == 1) {
        inputs_.penable = true;
        apb_phase_ = 2;
    } else if (apb_phase_ == 0 && !apb_queue_.empty()) {
        const auto& transfer = apb_queue_.front();
        inputs_.psel = true;
        inputs_.penable = false;
        inputs_.pwrite = transfer.write;
        inputs_.paddr = transfer.address;
        inputs_.pwdata = transfer.data;
        apb_phase_ = 1;
    }
}

void Loop::start_locked(double vctrl, double first_error) {
    v1_ = v2_ = vctrl;
    enable_time_ = -1e3;
    half_ = false;
    half_skip_ = 0;
    // First ref_half rise on the first reference edge; the first counted ring edge falls one latency
    // ahead of the feedback edge that should sit first_error after it
    const double first_half = reference_base_ + p_.halver_delay_s;
    const int ratio = pins_.ratio;
    const double frequency = p_.frequency(pins_.band, vctrl);
    divider_running_ = true;
    next_rise_phase_ = ratio;
    fall_pending_ = false;
    phase_ = ratio - frequency * (first_half + first_error - p_.divider_latency_s);
    if (phase_ < 0) throw std::runtime_error("start_locked: the first error is too early");
}

// EVENT LOOP

bool Loop::step(double limit) {
    const double next = std::min(queue_.top().time, limit);

    // A counted ring edge before the next event schedules a feedback edge after the divider's latency
    if (divider_running_ && next > time_) {
        const double target = fall_pending_ ? std::min(next_rise_phase_, next_fall_phase_) : next_rise_phase_;
        const double span = crossing_span(target, next - time_);
        if (span >= 0) {
            advance(span);
            if (fall_pending_ && target == next_fall_phase_) {
                fall_pending_ = false;
                schedule(time_ + p_.divider_latency_s, Kind::feedback_fall, divider_epoch_);
            } else {
                schedule(time_ + p_.divider_latency_s, Kind::feedback_rise, divider_epoch_);
                next_fall_phase_ = next_rise_phase_ + std::floor(pins_.ratio / 2.0);
                fall_pending_ = true;
                next_rise_phase_ += pins_.ratio;
            }
            return false;
        }
    }

    advance(next - time_);
    if (queue_.top().time > limit) return false;
    const Event event = queue_.top();
    queue_.pop();
    ++events;
    process(event);
    return true;
}

void Loop::process(const Event& event) {
    switch (event.kind) {
    case Kind::ref_rise: {
        // pready and prdata are sampled as they stand before the edge
        const LogicOutputs before_edge = last_seen_;
        inputs_.clk = true;
        evaluate_logic();
        drive_apb(before_edge);
        if (!pins_.halver_reset) {
            if (half_skip_ > 0)
                --half_skip_;
            else
                schedule(time_ + p_.halver_delay_s, Kind::half_edge);
        }
        if (record_phase) {
            phase_samples.push_back(phase_);
            phase_times.push_back(time_);
        }
        double period = reference_.period;
        if (reference_base_ >= reference_.step_time) period /= 1 + reference_.step_fraction;
        const double fall_base = reference_base_ + period / 2;
        reference_base_ += period;
        auto shifted = [&](double base) {
            return reference_.tone_hz > 0
                       ? base + reference_.tone_amplitude_s * std::sin(2 * M_PI * reference_.tone_hz * base)
                       : base;
        };
        schedule(shifted(fall_base), Kind::ref_fall);
        schedule(shifted(reference_base_), Kind::ref_rise);
        break;
    }
    case Kind::ref_fall:
        inputs_.clk = false;
        evaluate_logic();
        break;
    case Kind::half_edge:
        if (pins_.halver_reset) break;
        half_ = !half_;
        if (half_) on_half_rise();
        break;
    case Kind::feedback_rise:
        if (event.tag != divider_epoch_) break;
        feedback_ = true;
        on_feedback_rise();
        inputs_.feedback = true;
        evaluate_logic();
        break;
    case Kind::feedback_fall:
        if (event.tag != divider_epoch_ || !feedback_) break;
        feedback_ = false;
        inputs_.feedback = false;
        evaluate_logic();
        break;
    case Kind::pfd_clear:
        if (event.tag != pfd_epoch_ || pins_.pfd_reset) break;
        if (pins_.pump_enable && !pins_.calibrate && slip_ == 0) {
            // The measured charge that the branch currents did not carry in this pulse pair
            const ChargeCurve& curve = pins_.gear ? p_.pump_wide_curve : p_.pump_spread_curve;
            v2_ += curve.excess(down_time_ - up_time_) / p_.filter_c2_f;
        }
        up_ = down_ = false;
        clearing_ = false;
        break;
    case Kind::logic_apply:
        apply(pending_outputs_.front());
        pending_outputs_.pop_front();
        break;
    }
}

void Loop::evaluate_logic() {
    logic_.evaluate(inputs_);
    const LogicOutputs next = logic_.outputs();
    if (next != last_seen_) {
        last_seen_ = next;
        pending_outputs_.push_back(next);
        schedule(time_ + LOGIC_OUTPUT_DELAY, Kind::logic_apply);
    }
}

void Loop::apply(const LogicOutputs& next) {
    const LogicOutputs before = pins_;

    // Triangle level is carried to now before its slope changes
    triangle_value_ = triangle_level(time_);
    triangle_time_ = time_;
    if (next.ramp_up != before.ramp_up && before.triangle_run && !before.centre)
        reversals.push_back({time_, triangle_value_, before.ramp_up});
    pins_ = next;
    if (pins_.centre) triangle_value_ = 0;

    if (pins_.halver_reset && !before.halver_reset) half_ = false;
    if (!pins_.halver_reset && before.halver_reset) half_skip_ = parity_;
    if (pins_.pfd_reset && !before.pfd_reset) {
        up_ = down_ = clearing_ = false;
        inputs_.in_window = false;
        ++pfd_epoch_;
    }
    if (pins_.enable && !before.enable) enable_time_ = time_;
    if (!pins_.run && before.run) phase_ = std::floor(phase_);
    if (pins_.pump_strobe && !before.pump_strobe) inputs_.pump_high = trial_charge_ > 0;
    if (pins_.pump_strobe) trial_charge_ = 0;
    if (pins_.triangle_strobe && !before.triangle_strobe) {
        const double threshold = p_.triangle_threshold_fraction;
        const double offset = p_.triangle_comparator_offset_fraction;
        const double level = triangle_value_;
        // The offset moves both thresholds up, since the pair source is on the same input at both peaks.
        inputs_.beyond = pins_.ramp_up ? level > threshold + offset : level < -threshold + offset;
    }
    if (trace) {
        std::fprintf(trace,
                     "%.9e locked %d spreading %d halver_reset %d pfd_reset %d gear %d trim %d calibrate %d "
                     "pump_strobe %d pump_enable %d preset %d enable %d spread_on %d band %d run %d ratio %d "
                     "divider_run %d ramp_up %d triangle_run %d centre %d depth %d balance %d triangle_strobe %d "
                     "vctrl %.5f\n",
                     time_, pins_.locked, pins_.spreading, pins_.halver_reset, pins_.pfd_reset, pins_.gear,
                     pins_.trim, pins_.calibrate, pins_.pump_strobe, pins_.pump_enable, pins_.preset, pins_.enable,
                     pins_.spread_on, pins_.band, pins_.run, pins_.ratio, pins_.divider_run, pins_.ramp_up,
                     pins_.triangle_run, pins_.centre, pins_.depth, pins_.balance, pins_.triangle_strobe, v2_);
    }
    if (pins_.locked && !before.locked) locked_time = time_;
    if (!pins_.locked && before.locked) {
        unlocked_time = time_;
        ++locked_falls;
    }
    if (pins_.preset && !before.preset) ++preset_rises;
    if (pins_.calibrate && !before.calibrate) ++calibrate_rises;
}

// DETECTOR, DIVIDER AND TRIAL NODE

void Loop::on_half_rise() {
    half_rises.push_back(time_);
    half_charges.push_back(p_.filter_c1_f * v1_ + p_.filter_c2_f * v2_);

    if (pins_.divider_run && !divider_running_) {
        divider_running_ = true;
        next_rise_phase_ = std::floor(phase_) + pins_.ratio;
        fall_pending_ = false;
    } else if (!pins_.divider_run && divider_running_) {
        divider_running_ = false;
        ++divider_epoch_;
        if (feedback_) schedule(time_, Kind::feedback_fall, divider_epoch_);
    }

    if (pins_.pfd_reset) return;

    // In calibrate the detector takes ref_half on both flops, so each rise gives a pair of reset-width pulses
    // into the trial node, and the window flag sees two edges together
    if (pins_.calibrate) {
        if (pins_.pump_enable && !pins_.pump_strobe) trial_charge_ += p_.pump_net_charge_c[pins_.trim];
        inputs_.in_window = true;
        up_ = down_ = false;
        return;
    }

    if (!up_) {
        up_ = true;
        up_time_ = time_;
    }
    pfd_check();
}

void Loop::on_feedback_rise() {
    feedback_rises.push_back(time_);
    if (pins_.pfd_reset || pins_.calibrate) return;
    if (!down_) {
        down_ = true;
        down_time_ = time_;
    }
    pfd_check();
}

void Loop::pfd_check() {
    // The flags are taken when the second edge arrives; a cycle without both edges leaves them as they were
    if (up_ && down_ && !clearing_) {
        inputs_.lead = up_time_ < down_time_;
        inputs_.in_window = std::fabs(down_time_ - up_time_) < p_.in_window_threshold_s;
        clearing_ = true;
        schedule(time_ + p_.pfd_reset_width_s, Kind::pfd_clear, pfd_epoch_);
    }
}

// ANALOG BETWEEN EVENTS

double Loop::pump_current() const {
    double current = leakage;
    if (!pins_.pump_enable || pins_.calibrate || pins_.pfd_reset || slip_ != 0) return current;
    const double up = pins_.gear ? p_.pump_wide_up_a : p_.pump_spread_up_a;
    const double down = pins_.gear ? p_.pump_wide_down(pins_.trim) : p_.pump_spread_down_a;
    if (up_) current += up;
    if (down_) current -= down;
    return current;
}

void Loop::filter_after(double span, double& v1, double& v2) const {
    if (pins_.preset) {
        // Followers park both plates from the worst start to within 10 mV in preset_settle_s
        const double worst = std::max(p_.preset_level_v, p_.vdd_v - p_.preset_level_v);
        const double tau = p_.preset_settle_s / std::log(worst / 0.01);
        const double decay = std::exp(-span / tau);
        v1 = p_.preset_level_v + (v1_ - p_.preset_level_v) * decay;
        v2 = p_.preset_level_v + (v2_ - p_.preset_level_v) * decay;
        return;
    }
    const double c1 = p_.filter_c1_f, c2 = p_.filter_c2_f, total = c1 + c2;
    const double r = pins_.gear ? p_.filter_zero_wide_ohm : p_.filter_zero_spread_ohm;
    const double current = pump_current();
    const double mean = (c1 * v1_ + c2 * v2_ + current * span) / total;
    const double tau = r * c1 * c2 / total;
    const double final_difference = current * r * c1 / total;
    const double difference = final_difference + (v2_ - v1_ - final_difference) * std::exp(-span / tau);
    v2 = mean + c1 / total * difference;
    v1 = mean - c2 / total * difference;
}

double Loop::triangle_slope() const {
    if (!pins_.triangle_run || pins_.centre) return 0;
    const double slope = pins_.depth * p_.triangle_fraction_per_code / TRIANGLE_HALF_PERIOD;
    return pins_.ramp_up ? slope : -slope * (1 + p_.triangle_balance_step * (pins_.balance - 8));
}

double Loop::triangle_level(double time) const {
    const double limit = TRIANGLE_CLIP * p_.triangle_threshold_fraction;
    return std::clamp(triangle_value_ + triangle_slope() * (time - triangle_time_), -limit, limit);
}

double Loop::frequency_after(double span) const {
    if (!pins_.run || !pins_.enable) return 0;
    double v1, v2;
    filter_after(span, v1, v2);
    double f = p_.frequency(pins_.band, v2) * (1 + slip_);
    if (pins_.spread_on) f *= 1 + p_.ring_gain * triangle_level(time_ + span);
    const double since = time_ + span - enable_time_;
    if (since < 20 * p_.bias_wake_s) f *= 1 - std::exp(-since * std::log(100.0) / p_.bias_wake_s);
    return f;
}

double Loop::phase_gain(double span) const {
    if (!pins_.run || !pins_.enable || span <= 0) return 0;
    double sum = 0;
    for (int k = 0; k < 4; ++k) sum += WEIGHTS[k] * frequency_after(NODES[k] * span);
    return sum * span;
}

double Loop::crossing_span(double target, double limit) const {
    // Span after which the ring's phase reaches target, or -1 if it does not within limit
    if (phase_ + phase_gain(limit) < target) return -1;
    double low = 0, high = limit;
    double span = (target - phase_) / std::max(frequency_after(0), 1.0);
    for (int iteration = 0; iteration < 60; ++iteration) {
        if (!(span > low && span < high)) span = (low + high) / 2;
        const double miss = phase_ + phase_gain(span) - target;
        if (std::fabs(miss) < 1e-9) return span;
        if (miss < 0)
            low = span;
        else
            high = span;
        if (high - low < 1e-16) break;
        const double f = frequency_after(span);
        span = f > 0 ? span - miss / f : (low + high) / 2;
    }
    return high;
}

void Loop::advance(double span) {
    if (span <= 0) return;
    phase_ += phase_gain(span);
    double v1, v2;
    filter_after(span, v1, v2);
    v1_ = v1;
    v2_ = v2;
    time_ += span;
    if (pins_.run && pins_.enable && (v2_ < p_.vco_vctrl_v.front() - 0.2 || v2_ > p_.vco_vctrl_v.back() + 0.2)) ++table_excursions;
}

std::vector<std::pair<double, double>> Loop::detector_errors(double start) const {
    std::vector<std::pair<double, double>> errors;
    for (double edge : half_rises) {
        if (edge < start) continue;
        const auto after = std::lower_bound(feedback_rises.begin(), feedback_rises.end(), edge);
        double best = NAN;
        if (after != feedback_rises.end()) best = *after - edge;
        if (after != feedback_rises.begin() && (std::isnan(best) || edge - *(after - 1) < best))
            best = *(after - 1) - edge;
        if (std::fabs(best) > DETECTOR_PERIOD / 2) best = NAN;
        errors.emplace_back(edge, best);
    }
    return errors;
}
