#pragma once

#include <cstdint>
#include <cstdio>
#include <deque>
#include <queue>
#include <vector>

#include "logic.h"
#include "parameters.h"

constexpr double REFERENCE_PERIOD = 20e-9;
constexpr double DETECTOR_PERIOD = 2 * REFERENCE_PERIOD;
constexpr double TRIANGLE_HALF_PERIOD = 768 * REFERENCE_PERIOD;

// The logic's outputs settle this long after its clock edge, later than the halver's edge, so a divider_run
// changed on a clk edge is retimed on the next ref_half rise and never on the one that the same edge makes.
constexpr double LOGIC_OUTPUT_DELAY = 0.5e-9;

// The degenerated pair saturates; the modulation is clipped at this multiple of the servo threshold.
constexpr double TRIANGLE_CLIP = 3.0;

struct Reference {
    double period = REFERENCE_PERIOD;
    double step_time = 1e9;        // frequency step from this time on
    double step_fraction = 0;      // relative change of the reference frequency
    double tone_hz = 0;            // sinusoidal phase modulation of every edge
    double tone_amplitude_s = 0;
};

struct ApbTransfer {
    bool write;
    int address;
    int data;
};

class Loop {
public:
    Loop(const Parameters& parameters, Logic& logic, int parity, const Reference& reference = Reference());

    // SCENARIO CONTROLS
    void run_until(double time);
    // Runs until the condition holds after a step, or until time_limit; false if it never held
    template <typename Condition>
    bool run_while_not(Condition condition, double time_limit);
    void set_reset_n(bool level);
    void set_standby(bool level);
    void apb(bool write, int address, int data = 0);
    bool apb_idle() const { return apb_queue_.empty() && apb_phase_ == 0; }
    int last_read() const { return last_read_; }

    // Direct start in lock, logic outputs held fixed (steps and tones)
    void start_locked(double vctrl, double first_error);
    void set_filter(double c1_voltage, double vctrl) { v1_ = c1_voltage; v2_ = vctrl; }
    void set_reference_step(double time, double fraction) {
        reference_.step_time = time;
        reference_.step_fraction = fraction;
    }
    // A loop that slips: the pump delivers nothing, so vctrl holds, and the ring runs this fraction fast
    void set_slip(double fraction) { slip_ = fraction; }

    // STATE AND RECORDS
    double time() const { return time_; }
    double vctrl() const { return v2_; }
    double triangle() const { return triangle_level(time_); }
    double capacitor_c1() const { return v1_; }
    const LogicOutputs& pins() const { return pins_; }
    double leakage = 0;
    bool record_phase = false;
    std::vector<double> half_rises, feedback_rises, phase_samples, phase_times;
    std::vector<double> half_charges;  // charge on both filter capacitors at each ref_half rise
    double locked_time = -1, unlocked_time = -1;
    int preset_rises = 0, calibrate_rises = 0, locked_falls = 0;
    uint64_t events = 0;
    std::FILE* trace = nullptr;     // pin changes, one line each
    int table_excursions = 0;
    struct Reversal {
        double time, level;
        bool upper;                 // ramp_up fell here
    };
    std::vector<Reversal> reversals;  // triangle level at each ramp_up change while the triangle runs

    // Signed time from each ref_half rise to the nearest feedback rise within half a detector cycle,
    // from the first ref_half rise at or after start; NaN where none lies that close
    std::vector<std::pair<double, double>> detector_errors(double start = 0) const;

private:
    enum class Kind { ref_rise, ref_fall, half_edge, feedback_rise, feedback_fall, pfd_clear, logic_apply };
    struct Event {
        double time;
        uint64_t order;
        Kind kind;
        int tag;
        bool operator>(const Event& other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void schedule(double time, Kind kind, int tag = 0);
    bool step(double limit);
    void advance(double span);
    void process(const Event& event);
    void evaluate_logic();
    void apply(const LogicOutputs& next);
    void drive_apb(const LogicOutputs& before_edge);

    // ANALOG
    double pump_current() const;
    void filter_after(double span, double& v1, double& v2) const;
    double frequency_after(double span) const;
    double phase_gain(double span) const;
    double triangle_level(double time) const;
    double triangle_slope() const;
    double crossing_span(double target, double limit) const;
    void on_half_rise();
    void on_feedback_rise();
    void pfd_check();

    const Parameters& p_;
    Logic& logic_;
    Reference reference_;
    int parity_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    uint64_t order_ = 0;
    std::deque<LogicOutputs> pending_outputs_;
    std::deque<ApbTransfer> apb_queue_;
    int apb_phase_ = 0;
    int last_read_ = 0;

    double time_ = 0;
    double reference_base_ = 0;
    LogicInputs inputs_;
    LogicOutputs pins_;
    LogicOutputs last_seen_;

    // Filter and ring
    double v1_ = 0, v2_ = 0;
    double phase_ = 0;
    double enable_time_ = -1;

    // Triangle
    double triangle_value_ = 0, triangle_time_ = 0;

    // Halver and detector
    bool half_ = false;
    int half_skip_ = 0;
    bool up_ = false, down_ = false;
    double up_time_ = 0, down_time_ = 0;
    int pfd_epoch_ = 0;
    bool clearing_ = false;

    // Divider
    bool divider_running_ = false;
    double next_rise_phase_ = 0, next_fall_phase_ = 0;
    bool fall_pending_ = false;
    int divider_epoch_ = 0;
    bool feedback_ = false;

    // Pump trial node
    double trial_charge_ = 0;

    double slip_ = 0;
};

template <typename Condition>
bool Loop::run_while_not(Condition condition, double time_limit) {
    while (time_ < time_limit) {
        step(time_limit);
        if (condition()) return true;
    }
    return condition();
}
