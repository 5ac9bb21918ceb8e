#include "scenarios.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <vector>

#include "loop.h"

std::FILE* pin_trace = nullptr;

namespace {

constexpr double RESET_CYCLES = 8;
constexpr long COLD_LIMIT_CYCLES = 10000;          // 200 us
constexpr long SPREAD_LIMIT_CYCLES = 100000;       // 2 ms
constexpr int MODULATION_CYCLES = 2 * 768;
constexpr long SETTLE_PERIODS = 12;
constexpr double TONE_AMPLITUDE = 1e-9;

double cycles(long count) { return count * REFERENCE_PERIOD; }

LogicOutputs held_levels(int band, int trim, int ratio, bool wide) {
    LogicOutputs levels;
    levels.halver_reset = false;
    levels.pfd_reset = false;
    levels.gear = wide;
    levels.trim = trim;
    levels.pump_enable = true;
    levels.enable = true;
    levels.run = true;
    levels.band = band;
    levels.ratio = ratio;
    levels.divider_run = true;
    return levels;
}

// Reset held for a few cycles, then released just after a rising clk edge, and the ratio written
double release(Loop& loop, int ratio) {
    loop.set_reset_n(false);
    loop.run_until(cycles(RESET_CYCLES) + REFERENCE_PERIOD / 2);
    loop.set_reset_n(true);
    const double released = loop.time();
    loop.apb(true, RATIO_ADDRESS, ratio);
    return released;
}

void report_state(const Loop& loop) {
    std::printf("band = %d\ntrim = %d\nvctrl_v = %.5f\nevents = %llu\ntable_excursions = %d\n", loop.pins().band,
                loop.pins().trim, loop.vctrl(), static_cast<unsigned long long>(loop.events),
                loop.table_excursions);
}

// Least-squares fit of a sine and cosine at one frequency, with an offset and a drift, to samples at times
std::pair<double, double> tone_fit(const std::vector<double>& times, const std::vector<double>& values, double hz) {
    double normal[4][5] = {};
    for (size_t k = 0; k < times.size(); ++k) {
        const double t = times[k] - times.front();
        const double basis[4] = {std::sin(2 * M_PI * hz * times[k]), std::cos(2 * M_PI * hz * times[k]), 1.0,
                                 t * 1e3};
        for (int row = 0; row < 4; ++row) {
            for (int column = 0; column < 4; ++column) normal[row][column] += basis[row] * basis[column];
            normal[row][4] += basis[row] * values[k];
        }
    }
    for (int pivot = 0; pivot < 4; ++pivot)
        for (int row = 0; row < 4; ++row) {
            if (row == pivot) continue;
            const double factor = normal[row][pivot] / normal[pivot][pivot];
            for (int column = 0; column < 5; ++column) normal[row][column] -= factor * normal[pivot][column];
        }
    return {normal[0][4] / normal[0][0], normal[1][4] / normal[1][1]};
}

double tone_gain(const Parameters& p, int ratio, int band, double vctrl, double hz) {
    FixedLogic logic(held_levels(band, 16, ratio, false));
    Reference reference;
    reference.tone_hz = hz;
    reference.tone_amplitude_s = TONE_AMPLITUDE;
    Loop loop(p, logic, 0, reference);
    loop.start_locked(vctrl, 0);
    const double period = 1 / hz;
    const double settle = std::max(2 * period, 300e-6);
    const double stop = settle + 2 * period;
    loop.run_until(stop);

    std::vector<double> in_times, in_values, out_times, out_values;
    const double first = loop.half_rises.front();
    for (double edge : loop.half_rises)
        if (edge > settle) {
            in_times.push_back(edge);
            in_values.push_back(edge - first - DETECTOR_PERIOD * std::round((edge - first) / DETECTOR_PERIOD));
        }
    for (double edge : loop.feedback_rises)
        if (edge > settle) {
            out_times.push_back(edge);
            out_values.push_back(edge - first - DETECTOR_PERIOD * std::round((edge - first) / DETECTOR_PERIOD));
        }
    if (out_times.size() < 100) throw std::runtime_error("tone run left too few feedback edges");
    const auto input = tone_fit(in_times, in_values, hz);
    const auto output = tone_fit(out_times, out_values, hz);
    return std::hypot(output.first, output.second) / std::hypot(input.first, input.second);
}

}  // namespace

// STEP RESPONSE IN THE WIDE GEAR

void step_response(const Parameters& p, int band, double vctrl, int trim, double step, int count, int ratio,
                   bool settled, bool wide) {
    const double target = ratio * 0.5 / REFERENCE_PERIOD;
    const double own = p.vctrl_for(band, target);
    std::printf("settled_vctrl_v = %.6f\n", own);
    std::printf("frequency_offset_ppm = %.2f\n", (p.frequency(band, vctrl) / target - 1) * 1e6);
    if (settled) {
        if (std::isnan(own)) throw std::runtime_error("the band cannot reach the target inside the table");
        vctrl = own;
    }
    FixedLogic logic(held_levels(band, trim, ratio, wide));
    Loop loop(p, logic, 0);
    loop.start_locked(vctrl, step);
    loop.run_while_not([&] { return loop.half_rises.size() > static_cast<size_t>(count); },
                       cycles(2L * count + 10));
    const auto errors = loop.detector_errors();
    if (errors.size() < static_cast<size_t>(count)) throw std::runtime_error("step run ended early");
    for (int k = 0; k < count; ++k) {
        if (std::isnan(errors[k].second)) throw std::runtime_error("a detector cycle has no feedback edge");
        std::printf("error %d %.6e %.6e\n", k, errors[k].first, errors[k].second);
    }
    // Net charge into the filter in each detector cycle, from one ref_half rise to the next
    for (int k = 0; k < count && k + 1 < static_cast<int>(loop.half_charges.size()); ++k)
        std::printf("charge %d %.6e\n", k, loop.half_charges[k + 1] - loop.half_charges[k]);
    std::printf("vctrl_v = %.6f\n", loop.vctrl());
}

// FILTER ALONE

void filter_response(const Parameters& p, double current, bool wide, double start, double stop, int samples) {
    LogicOutputs levels;
    levels.gear = wide;
    levels.halver_reset = true;
    FixedLogic logic(levels);
    Loop loop(p, logic, 0);
    loop.leakage = current;
    loop.set_filter(start, start);
    for (int k = 1; k <= samples; ++k) {
        loop.run_until(stop * k / samples);
        std::printf("sample %.9e %.9e %.9e\n", loop.time(), loop.capacitor_c1(), loop.vctrl());
    }
}

// COLD START

void cold_start(const Parameters& p, int ratio, int parity) {
    auto logic = make_logic();
    Loop loop(p, *logic, parity);
    loop.trace = pin_trace;
    const double released = release(loop, ratio);
    const bool locked = loop.run_while_not([&] { return loop.pins().locked; }, cycles(COLD_LIMIT_CYCLES));
    if (!locked) {
        report_state(loop);
        throw std::runtime_error("no lock within the cycle limit");
    }
    std::printf("cold_lock_us = %.4f\n", (loop.locked_time - released) * 1e6);
    report_state(loop);
}

// RELOCK AFTER STANDBY

void relock(const Parameters& p, int ratio, int parity, long standby_cycles) {
    auto logic = make_logic();
    Loop loop(p, *logic, parity);
    loop.trace = pin_trace;
    loop.leakage = p.vctrl_leakage_hot_a;
    release(loop, ratio);
    if (!loop.run_while_not([&] { return loop.pins().spreading; }, cycles(SPREAD_LIMIT_CYCLES)))
        throw std::runtime_error("not spreading within the cycle limit");
    // Standby comes once the depth ramp has ended and the loop spreads steadily
    loop.run_until(loop.time() + cycles(SETTLE_PERIODS * MODULATION_CYCLES));

    loop.set_standby(true);
    const double entered = loop.time();
    const double vctrl_before = loop.vctrl();
    loop.run_until(entered + cycles(standby_cycles));
    const double droop = loop.vctrl() - vctrl_before;
    loop.set_standby(false);
    const double woken = loop.time();
    loop.locked_time = -1;
    if (!loop.run_while_not([&] { return loop.locked_time > woken; }, woken + cycles(COLD_LIMIT_CYCLES)))
        throw std::runtime_error("no relock within the cycle limit");
    std::printf("relock_us = %.4f\n", (loop.locked_time - woken) * 1e6);
    std::printf("standby_droop_mv = %.4f\n", droop * 1e3);
    report_state(loop);
}

// SPREADING GEAR BANDWIDTH

void spread_bandwidth(const Parameters& p, int ratio, int band) {
    const double vctrl = p.vctrl_for(band, ratio * 0.5 / REFERENCE_PERIOD);
    if (std::isnan(vctrl)) throw std::runtime_error("band " + std::to_string(band) + " cannot reach the target");
    const double corner = 1 / std::sqrt(2.0);
    double hz = 3e3;
    double gain = tone_gain(p, ratio, band, vctrl, hz);
    double below = 0, above = 0, gain_below = 0, gain_above = 0;
    for (int k = 0; k < 16 && !(below > 0 && above > 0); ++k) {
        if (gain >= corner) {
            above = hz;
            gain_above = gain;
            if (below > 0) break;
            hz *= 1.3;
        } else {
            below = hz;
            gain_below = gain;
            if (above > 0) break;
            hz /= 1.3;
        }
        gain = tone_gain(p, ratio, band, vctrl, hz);
        std::printf("tone %.1f Hz gain %.4f\n", hz, gain);
    }
    if (!(below > 0 && above > 0)) throw std::runtime_error("the -3 dB point was not bracketed");

    // Halve the bracket, then interpolate the crossing on a log frequency scale
    for (int k = 0; k < 4; ++k) {
        const double middle = std::sqrt(below * above);
        gain = tone_gain(p, ratio, band, vctrl, middle);
        std::printf("tone %.1f Hz gain %.4f\n", middle, gain);
        if (gain >= corner) {
            above = middle;
            gain_above = gain;
        } else {
            below = middle;
            gain_below = gain;
        }
    }
    const double fraction = (gain_above - corner) / (gain_above - gain_below);
    const double bandwidth = above * std::pow(below / above, fraction);
    std::printf("vctrl_v = %.5f\n", vctrl);
    std::printf("bandwidth_khz = %.4f\n", bandwidth / 1e3);
}

// SPREADING, SOFT START INCLUDED

namespace {

// One spreading run, kept whole for its records; the loop holds references to the parameters and the logic
struct SpreadRun {
    Parameters parameters;
    std::unique_ptr<Logic> logic;
    std::unique_ptr<Loop> loop;
    double shift_time = -1, spreading_time = 0, record_time = 0;
    int ramp_depth = 0, settled_depth = 0;
    size_t spread_start = 0;
};

std::unique_ptr<SpreadRun> run_spreading(const Parameters& p, int ratio, int parity, int periods,
                                         int settle_periods) {
    auto run = std::make_unique<SpreadRun>();
    run->parameters = p;
    run->logic = make_logic();
    run->loop = std::make_unique<Loop>(run->parameters, *run->logic, parity);
    Loop& loop = *run->loop;
    loop.trace = pin_trace;
    release(loop, ratio);
    if (!loop.run_while_not([&] { return loop.pins().locked; }, cycles(COLD_LIMIT_CYCLES)))
        throw std::runtime_error("no lock within the cycle limit");
    loop.record_phase = true;
    if (!loop.run_while_not([&] {
            if (run->shift_time < 0 && !loop.pins().gear) run->shift_time = loop.time();
            return loop.pins().spreading;
        }, loop.time() + cycles(SPREAD_LIMIT_CYCLES)))
        throw std::runtime_error("not spreading within the cycle limit");
    run->spreading_time = loop.time();
    run->ramp_depth = loop.pins().depth;
    loop.run_until(loop.time() + cycles(static_cast<long>(settle_periods) * MODULATION_CYCLES));
    run->settled_depth = loop.pins().depth;
    run->record_time = loop.time();
    run->spread_start = loop.phase_samples.size();
    loop.run_while_not(
        [&] { return loop.phase_samples.size() >= run->spread_start + periods * MODULATION_CYCLES + 1; },
        loop.time() + cycles((periods + 1L) * MODULATION_CYCLES));
    if (!loop.pins().spreading) throw std::runtime_error("spreading dropped during the recorded periods");
    return run;
}

// Mean triangle level at the upper and at the lower reversals from start on, as fractions of I_ctrl
struct Extremes {
    double upper = 0, lower = 0;
    int count = 0;
};

Extremes recorded_extremes(const Loop& loop, double start) {
    double upper = 0, lower = 0;
    int uppers = 0, lowers = 0;
    for (const auto& reversal : loop.reversals) {
        if (reversal.time < start) continue;
        (reversal.upper ? upper : lower) += reversal.level;
        ++(reversal.upper ? uppers : lowers);
    }
    if (uppers == 0 || lowers == 0) throw std::runtime_error("the recorded periods hold no reversal of each kind");
    return {upper / uppers, lower / lowers, uppers + lowers};
}

// Centre spread (f_high - f_low) / f_centre of the ring at the two extremes, and the gain that gives a spread
double centre_spread(double gain, const Extremes& extremes) {
    const double high = 1 + gain * extremes.upper, low = 1 + gain * extremes.lower;
    return (high - low) / ((high + low) / 2);
}

double gain_for_spread(double spread, const Extremes& extremes) {
    const double swing = extremes.upper - extremes.lower, middle = (extremes.upper + extremes.lower) / 2;
    const double gain = spread / (swing - spread * middle);
    if (!(swing > 0) || !(gain > 0) || !std::isfinite(gain))
        throw std::runtime_error("the triangle's extremes give no gain for the spread");
    return gain;
}

}  // namespace

void spreading(const Parameters& p, int ratio, int parity, int periods, int settle_periods,
               const std::string& phase_file, const std::string& edge_file, double spread_pct) {
    auto run = run_spreading(p, ratio, parity, periods, settle_periods);
    Extremes extremes = recorded_extremes(*run->loop, run->record_time);
    if (!std::isnan(spread_pct)) {
        // The triangle follows its comparator alone, so a second run with the ring's gain scaled moves the
        // same triangle by the given spread. The reversals must repeat to show that.
        if (!(spread_pct > 0 && spread_pct < 10)) throw std::runtime_error("--spread-pct must lie in 0 to 10");
        Parameters scaled = p;
        scaled.ring_gain = gain_for_spread(spread_pct / 100, extremes);
        run = run_spreading(scaled, ratio, parity, periods, settle_periods);
        const Extremes again = recorded_extremes(*run->loop, run->record_time);
        if (again.count != extremes.count || std::fabs(again.upper - extremes.upper) > 1e-9 * extremes.upper ||
            std::fabs(again.lower - extremes.lower) > 1e-9 * std::fabs(extremes.lower))
            throw std::runtime_error("the triangle moved when the ring's gain was scaled");
        extremes = again;
    }
    Loop& loop = *run->loop;
    const double shift_time = run->shift_time;

    std::printf("gear_shift_us = %.3f\nspreading_us = %.3f\n", shift_time * 1e6, run->spreading_time * 1e6);
    std::printf("modulation_gain = %.6f\n", run->parameters.ring_gain);
    std::printf("triangle_upper_fraction = %.6e\ntriangle_lower_fraction = %.6e\n", extremes.upper, extremes.lower);
    std::printf("spread_pct = %.6f\n", 100 * centre_spread(run->parameters.ring_gain, extremes));
    // Edges from the gear shift on; the bench pairs them by count, so a wander past half a cycle still reads
    std::ofstream edges(edge_file);
    edges.precision(15);
    for (double edge : loop.half_rises)
        if (edge >= shift_time) edges << "reference " << edge << '\n';
    for (double edge : loop.feedback_rises)
        if (edge >= shift_time - DETECTOR_PERIOD / 2) edges << "feedback " << edge << '\n';
    if (!edges) throw std::runtime_error("cannot write " + edge_file);
    std::printf("depth_at_spreading = %d\ndepth_at_record = %d\ndepth_at_end = %d\n", run->ramp_depth,
                run->settled_depth, loop.pins().depth);

    // Unspread: whole modulation periods locked in the wide gear before the shift
    size_t unspread_end = 0;
    while (unspread_end < loop.phase_times.size() && loop.phase_times[unspread_end] < shift_time) ++unspread_end;
    const size_t unspread_periods = std::min<size_t>(periods, unspread_end / MODULATION_CYCLES);
    if (unspread_periods < 1) throw std::runtime_error("less than one modulation period locked before the shift");
    std::ofstream out(phase_file);
    out.precision(12);
    auto write = [&](const char* label, size_t first, size_t count) {
        for (size_t k = first; k < first + count; ++k) {
            const double carrier = 0.5 * ratio * static_cast<double>(k - first);
            out << label << ' ' << loop.phase_samples[k] - loop.phase_samples[first] - carrier << '\n';
        }
    };
    write("unspread", unspread_end - unspread_periods * MODULATION_CYCLES, unspread_periods * MODULATION_CYCLES);
    write("spread", run->spread_start, static_cast<size_t>(periods) * MODULATION_CYCLES);
    if (!out) throw std::runtime_error("cannot write " + phase_file);
    report_state(loop);
}
