#include "parameters.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace {

struct Entry {
    std::vector<double> values;
    std::string text;
    int line;
};

[[noreturn]] void fail(const std::string& path, const std::string& message) {
    throw std::runtime_error(path + ": " + message);
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<double> numbers(const std::string& path, const std::string& name, const std::string& text, int line,
                            bool required) {
    std::vector<double> values;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word) {
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(word, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != word.size() || !std::isfinite(value)) {
            if (!required) return {};
            fail(path, "line " + std::to_string(line) + ": " + name + " holds '" + word + "', not a number");
        }
        values.push_back(value);
    }
    return values;
}

}  // namespace

double Parameters::frequency(int band, double vctrl) const {
    const auto& points = vco_band_hz.at(band);
    if (points.empty()) throw std::runtime_error("band " + std::to_string(band) + " is not in the parameter file");
    const auto& slopes = vco_slopes.at(band);
    const auto& volts = vco_vctrl_v;
    const size_t last = volts.size() - 1;
    if (vctrl <= volts.front()) return std::max(0.0, points.front() + slopes.front() * (vctrl - volts.front()));
    if (vctrl >= volts.back()) return points.back() + slopes.back() * (vctrl - volts.back());
    size_t k = 0;
    while (k + 1 < last && vctrl > volts[k + 1]) ++k;
    const double h = volts[k + 1] - volts[k];
    const double s = (vctrl - volts[k]) / h;
    const double h00 = (1 + 2 * s) * (1 - s) * (1 - s), h10 = s * (1 - s) * (1 - s);
    const double h01 = s * s * (3 - 2 * s), h11 = s * s * (s - 1);
    return h00 * points[k] + h10 * h * slopes[k] + h01 * points[k + 1] + h11 * h * slopes[k + 1];
}

namespace {

// Fritsch-Carlson slopes, which keep the cubic monotone between monotone points
std::vector<double> monotone_slopes(const std::vector<double>& x, const std::vector<double>& y) {
    const size_t n = x.size();
    std::vector<double> h(n - 1), delta(n - 1), d(n);
    for (size_t k = 0; k + 1 < n; ++k) {
        h[k] = x[k + 1] - x[k];
        delta[k] = (y[k + 1] - y[k]) / h[k];
    }
    for (size_t k = 1; k + 1 < n; ++k) {
        if (delta[k - 1] * delta[k] <= 0) {
            d[k] = 0;
        } else {
            const double w1 = 2 * h[k] + h[k - 1], w2 = h[k] + 2 * h[k - 1];
            d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k]);
        }
    }
    auto end = [](double h0, double h1, double d0, double d1) {
        double slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        if (slope * d0 <= 0) return 0.0;
        if (d0 * d1 <= 0 && std::fabs(slope) > 3 * std::fabs(d0)) return 3 * d0;
        return slope;
    };
    d[0] = end(h[0], h[1], delta[0], delta[1]);
    d[n - 1] = end(h[n - 2], h[n - 3], delta[n - 2], delta[n - 3]);
    return d;
}

}  // namespace

double Parameters::vctrl_for(int band, double target) const {
    double low = vco_vctrl_v.front(), high = vco_vctrl_v.back();
    if (frequency(band, low) > target || frequency(band, high) < target) return NAN;
    for (int step = 0; step < 60; ++step) {
        const double middle = (low + high) / 2;
        (frequency(band, middle) < target ? low : high) = middle;
    }
    return (low + high) / 2;
}

double Parameters::pump_wide_down(int trim) const {
    return pump_wide_down_a + (trim - 16) * pump_trim_step_a;
}

double carried_charge(double up_a, double down_a, double reset_width_s, double skew_s) {
    return up_a * (reset_width_s + std::max(skew_s, 0.0)) - down_a * (reset_width_s + std::max(-skew_s, 0.0));
}

double ChargeCurve::excess(double skew) const {
    if (empty()) throw std::runtime_error("the parameter file holds no charge curve for this gear");
    if (skew <= skew_s.front()) return excess_c.front();
    if (skew >= skew_s.back()) return excess_c.back();
    const size_t k = std::upper_bound(skew_s.begin(), skew_s.end(), skew) - skew_s.begin() - 1;
    const double s = (skew - skew_s[k]) / (skew_s[k + 1] - skew_s[k]);
    return excess_c[k] + s * (excess_c[k + 1] - excess_c[k]);
}

Parameters read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail(path, "cannot open the parameter file");

    std::map<std::string, Entry> entries;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line = line.substr(0, hash);
        line = trim(line);
        if (line.empty()) continue;
        const auto equals = line.find('=');
        if (equals == std::string::npos) fail(path, "line " + std::to_string(number) + " has no '='");
        const std::string name = trim(line.substr(0, equals));
        const std::string value = trim(line.substr(equals + 1));
        if (name.empty() || value.empty()) fail(path, "line " + std::to_string(number) + " lacks a name or a value");
        if (entries.count(name)) fail(path, "line " + std::to_string(number) + ": " + name + " given twice");
        entries[name] = Entry{numbers(path, name, value, number, name != "corner"), value, number};
    }

    Parameters p;
    std::map<std::string, bool> used;
    auto take = [&](const std::string& name) -> const Entry& {
        const auto found = entries.find(name);
        if (found == entries.end()) fail(path, name + " is missing");
        used[name] = true;
        return found->second;
    };
    auto array = [&](const std::string& name, size_t count) {
        const Entry& entry = take(name);
        if (count && entry.values.size() != count)
            fail(path, "line " + std::to_string(entry.line) + ": " + name + " has " +
                           std::to_string(entry.values.size()) + " values, " + std::to_string(count) + " expected");
        return entry.values;
    };
    auto scalar = [&](const std::string& name) { return array(name, 1)[0]; };
    auto positive = [&](const std::string& name) {
        const double value = scalar(name);
        if (!(value > 0)) fail(path, name + " must be positive");
        return value;
    };

    p.corner = take("corner").text;
    p.vdd_v = positive("vdd_v");
    p.temp_c = scalar("temp_c");

    p.vco_vctrl_v = array("vco_vctrl_v", 0);
    if (p.vco_vctrl_v.size() < 3) fail(path, "vco_vctrl_v needs at least 3 points");
    for (size_t k = 1; k < p.vco_vctrl_v.size(); ++k)
        if (!(p.vco_vctrl_v[k] > p.vco_vctrl_v[k - 1])) fail(path, "vco_vctrl_v is not ascending");
    // A lean file for one phase step holds only the step's band, the wide gear's charge curve at one trim code,
    // and the pump, filter and detector figures; the halver's delay and the divider's latency shift every edge
    // alike
    p.lean = entries.count("pump_trim_code") > 0;
    int bands_read = 0;
    for (int band = 0; band < BAND_COUNT; ++band) {
        const std::string name = "vco_band_" + std::to_string(band) + "_hz";
        if (p.lean && !entries.count(name)) continue;
        ++bands_read;
        p.vco_band_hz[band] = array(name, p.vco_vctrl_v.size());
        for (size_t k = 0; k < p.vco_band_hz[band].size(); ++k) {
            if (!(p.vco_band_hz[band][k] > 0)) fail(path, name + " holds a frequency that is not positive");
            // A clamped V-I converter may flatten the top, but a table that falls is garbled
            if (k > 0 && p.vco_band_hz[band][k] < 0.995 * p.vco_band_hz[band][k - 1])
                fail(path, name + " falls with vctrl");
        }
        p.vco_slopes[band] = monotone_slopes(p.vco_vctrl_v, p.vco_band_hz[band]);
    }
    if (bands_read == 0) fail(path, "no vco band is given");
    if (!p.lean) {
        p.ring_gain = positive("ring_gain");
        p.preset_level_v = positive("preset_level_v");
        p.preset_settle_s = positive("preset_settle_s");
    }
    p.filter_c1_f = positive("filter_c1_f");
    p.filter_c2_f = positive("filter_c2_f");
    p.filter_zero_wide_ohm = positive("filter_zero_wide_ohm");
    p.filter_zero_spread_ohm = positive("filter_zero_spread_ohm");

    p.pump_wide_up_a = positive("pump_wide_up_a");
    p.pump_wide_down_a = positive("pump_wide_down_a");
    p.pump_trim_step_a = positive("pump_trim_step_a");
    p.pump_spread_up_a = positive("pump_spread_up_a");
    p.pump_spread_down_a = positive("pump_spread_down_a");
    p.pfd_reset_width_s = positive("pfd_reset_width_s");

    // Charge curves, each turned into its excess over the branch currents at the curve's trim code
    auto code = [&](const std::string& name) {
        const double value = scalar(name);
        if (!(value >= 0 && value < TRIM_COUNT && value == std::floor(value))) fail(path, name + " is not a code");
        return static_cast<int>(value);
    };
    p.pump_curve_trim = code(p.lean ? "pump_trim_code" : "pump_curve_trim");
    auto curve = [&](const std::string& gear, double up, double down) {
        const auto skews = array("pump_" + gear + "_skew_s", 0);
        const auto charges = array("pump_" + gear + "_charge_c", skews.size());
        if (skews.size() < 3) fail(path, "pump_" + gear + "_skew_s needs at least 3 points");
        for (size_t k = 1; k < skews.size(); ++k)
            if (!(skews[k] > skews[k - 1])) fail(path, "pump_" + gear + "_skew_s is not ascending");
        if (!(skews.front() < 0 && skews.back() > 0)) fail(path, "pump_" + gear + "_skew_s does not span zero");
        if (!(charges.back() > charges.front()))
            fail(path, "pump_" + gear + "_charge_c does not rise with the skew");
        ChargeCurve result;
        result.skew_s = skews;
        for (size_t k = 0; k < skews.size(); ++k)
            result.excess_c.push_back(charges[k] - carried_charge(up, down, p.pfd_reset_width_s, skews[k]));
        return result;
    };
    p.pump_wide_curve = curve("wide", p.pump_wide_up_a, p.pump_wide_down(p.pump_curve_trim));
    if (p.lean) {
        p.lean_trim = p.pump_curve_trim;
        p.pump_net_charge_c.fill(NAN);
        for (const auto& [name, entry] : entries)
            if (!used.count(name)) fail(path, "line " + std::to_string(entry.line) + ": unknown name " + name);
        if (p.pump_wide_down(0) <= 0) fail(path, "the wide-gear down current at trim 0 is not positive");
        return p;
    }
    p.pump_spread_curve = curve("spread", p.pump_spread_up_a, p.pump_spread_down_a);
    const auto charge = array("pump_net_charge_c", TRIM_COUNT);
    std::copy(charge.begin(), charge.end(), p.pump_net_charge_c.begin());

    p.in_window_threshold_s = positive("in_window_threshold_s");
    p.halver_delay_s = positive("halver_delay_s");
    p.divider_latency_s = positive("divider_latency_s");
    p.vctrl_leakage_a = scalar("vctrl_leakage_a");
    p.vctrl_leakage_hot_a = scalar("vctrl_leakage_hot_a");
    p.bias_wake_s = positive("bias_wake_s");

    p.triangle_fraction_per_code = positive("triangle_fraction_per_code");
    p.triangle_threshold_fraction = positive("triangle_threshold_fraction");
    p.triangle_comparator_offset_fraction = scalar("triangle_comparator_offset_fraction");
    p.triangle_balance_step = scalar("triangle_balance_step");

    for (const auto& [name, entry] : entries)
        if (!used.count(name)) fail(path, "line " + std::to_string(entry.line) + ": unknown name " + name);
    if (p.pump_wide_down(0) <= 0) fail(path, "the wide-gear down current at trim 0 is not positive");
    return p;
}
