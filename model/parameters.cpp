#include "parameters.h"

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
    const auto& volts = vco_vctrl_v;
    size_t segment = 0;
    while (segment + 2 < volts.size() && vctrl > volts[segment + 1]) ++segment;
    const double slope = (points[segment + 1] - points[segment]) / (volts[segment + 1] - volts[segment]);
    return std::max(0.0, points[segment] + slope * (vctrl - volts[segment]));
}

double Parameters::frequency_slope(int band, double vctrl) const {
    const auto& points = vco_band_hz.at(band);
    const auto& volts = vco_vctrl_v;
    size_t segment = 0;
    while (segment + 2 < volts.size() && vctrl > volts[segment + 1]) ++segment;
    return (points[segment + 1] - points[segment]) / (volts[segment + 1] - volts[segment]);
}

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
    for (int band = 0; band < BAND_COUNT; ++band) {
        const std::string name = "vco_band_" + std::to_string(band) + "_hz";
        p.vco_band_hz[band] = array(name, p.vco_vctrl_v.size());
        for (double f : p.vco_band_hz[band])
            if (!(f > 0)) fail(path, name + " holds a frequency that is not positive");
    }
    p.ring_gain = positive("ring_gain");

    p.preset_level_v = positive("preset_level_v");
    p.preset_settle_s = positive("preset_settle_s");
    p.filter_c1_f = positive("filter_c1_f");
    p.filter_c2_f = positive("filter_c2_f");
    p.filter_zero_wide_ohm = positive("filter_zero_wide_ohm");
    p.filter_zero_spread_ohm = positive("filter_zero_spread_ohm");

    p.pump_wide_up_a = positive("pump_wide_up_a");
    p.pump_wide_down_a = positive("pump_wide_down_a");
    p.pump_trim_step_a = positive("pump_trim_step_a");
    p.pump_spread_up_a = positive("pump_spread_up_a");
    p.pump_spread_down_a = positive("pump_spread_down_a");
    const auto charge = array("pump_net_charge_c", TRIM_COUNT);
    std::copy(charge.begin(), charge.end(), p.pump_net_charge_c.begin());

    p.pfd_reset_width_s = positive("pfd_reset_width_s");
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
