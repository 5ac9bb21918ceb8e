#pragma once

#include <array>
#include <string>
#include <vector>

constexpr int BAND_COUNT = 32;
constexpr int TRIM_COUNT = 32;

// Net charge into the filter per detector cycle against the skew of feedback to ref_half, measured on the
// transistors, held as its excess over what the branch currents carry in the model's pulses at the curve's
// trim code; the model adds the excess at the end of each pulse pair
struct ChargeCurve {
    std::vector<double> skew_s, excess_c;
    bool empty() const { return skew_s.empty(); }
    // Straight between the points, and the end point's excess beyond either end
    double excess(double skew) const;
};

// Charge that up and down branch currents carry in one detector cycle: the leading branch for the skew and
// both for the reset width
double carried_charge(double up_a, double down_a, double reset_width_s, double skew_s);

struct Parameters {
    std::string corner;
    double vdd_v = 0, temp_c = 0;

    std::vector<double> vco_vctrl_v;
    std::array<std::vector<double>, BAND_COUNT> vco_band_hz;
    double ring_gain = 0;

    double preset_level_v = 0, preset_settle_s = 0;
    double filter_c1_f = 0, filter_c2_f = 0;
    double filter_zero_wide_ohm = 0, filter_zero_spread_ohm = 0;

    double pump_wide_up_a = 0, pump_wide_down_a = 0, pump_trim_step_a = 0;
    double pump_spread_up_a = 0, pump_spread_down_a = 0;
    std::array<double, TRIM_COUNT> pump_net_charge_c{};
    int pump_curve_trim = -1;
    ChargeCurve pump_wide_curve, pump_spread_curve;

    double pfd_reset_width_s = 0, in_window_threshold_s = 0;
    double halver_delay_s = 0, divider_latency_s = 0;
    double vctrl_leakage_a = 0, vctrl_leakage_hot_a = 0;
    double bias_wake_s = 0;

    double triangle_fraction_per_code = 0, triangle_threshold_fraction = 0;
    double triangle_comparator_offset_fraction = 0, triangle_balance_step = 0;

    // Lean file for the step command: one band, the wide gear's charge curve at lean_trim alone
    bool lean = false;
    int lean_trim = -1;

    // Frequency of one band at one control voltage: a monotone cubic through the table's points, and straight
    // beyond its ends with the end points' slopes
    double frequency(int band, double vctrl) const;
    // Slopes of the monotone cubic at the table's points, set by read_parameters
    std::array<std::vector<double>, BAND_COUNT> vco_slopes;
    // Control voltage at which a band runs at a frequency, or NaN when the table's ends do not bracket it
    double vctrl_for(int band, double frequency) const;
    double pump_wide_down(int trim) const;
};

// Reads and checks a parameter file; throws std::runtime_error naming the file and line on any fault
Parameters read_parameters(const std::string& path);
