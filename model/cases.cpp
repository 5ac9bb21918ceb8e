#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>

#include "loop.h"
#include "scenarios.h"

namespace {

constexpr long RESET_CYCLES = 8;
constexpr long LOCK_LIMIT = 5000;             // reference cycles from a start to lock
constexpr long SPREAD_LIMIT = 60000;          // reference cycles from lock to spreading
constexpr long STANDBY_CYCLES = 50000;        // 1 ms
constexpr long PERIOD = 2 * 768;
constexpr int STATUS_ADDRESS = 2, DEPTH_ADDRESS = 5, BALANCE_ADDRESS = 6;
constexpr int BALANCED = 8;                   // balance code at which the model's slopes are equal
constexpr int STATUS_LOCKED = 1 << 0, STATUS_FAILED = 1 << 3, STATUS_RATIO_ERROR = 1 << 4;
constexpr int FAILURE_SHIFT = 9, FAILURE_BAND = 1;

double cycles(long count) { return count * REFERENCE_PERIOD; }

class Case {
public:
    Case(const Parameters& p, int parity) : logic_(make_logic()), loop_(p, *logic_, parity) {
        loop_.trace = pin_trace;
    }

    Loop& loop() { return loop_; }

    void reset_and_release() {
        loop_.set_reset_n(false);
        loop_.run_until(loop_.time() + cycles(RESET_CYCLES) + REFERENCE_PERIOD / 2);
        loop_.set_reset_n(true);
    }

    void write(int address, int data) {
        loop_.apb(true, address, data);
        loop_.run_while_not([&] { return loop_.apb_idle(); }, loop_.time() + cycles(16));
    }

    int read(int address) {
        loop_.apb(false, address);
        loop_.run_while_not([&] { return loop_.apb_idle(); }, loop_.time() + cycles(16));
        return loop_.last_read();
    }

    bool until(const std::function<bool()>& condition, long limit) {
        return loop_.run_while_not(condition, loop_.time() + cycles(limit));
    }

    bool until_locked(long limit = LOCK_LIMIT) {
        return until([&] { return loop_.pins().locked; }, limit);
    }

    // Relative error of the ring's frequency from the feedback edges of the last count detector cycles
    double frequency_error(int count = 32) {
        const auto& edges = loop_.feedback_rises;
        if (edges.size() < static_cast<size_t>(count + 1)) return NAN;
        const double span = edges.back() - edges[edges.size() - 1 - count];
        return count * DETECTOR_PERIOD / span - 1;
    }

    bool check(const std::string& what, bool good) {
        std::printf("check %-48s %s\n", what.c_str(), good ? "pass" : "FAIL");
        passed_ = passed_ && good;
        return good;
    }

    bool passed() const { return passed_; }

    void report() {
        std::printf("status = 0x%04x\n", read(STATUS_ADDRESS));
        std::printf("time_us = %.3f\nband = %d\ntrim = %d\nratio = %d\ndepth = %d\nvctrl_v = %.4f\n",
                    loop_.time() * 1e6, loop_.pins().band, loop_.pins().trim, loop_.pins().ratio,
                    loop_.pins().depth, loop_.vctrl());
    }

private:
    std::unique_ptr<Logic> logic_;
    Loop loop_;
    bool passed_ = true;
};

// COLD START

bool cold(const Parameters& p, int ratio) {
    Case run(p, 0);
    run.reset_and_release();
    run.write(RATIO_ADDRESS, ratio);
    const bool locked = run.check("locks after reset", run.until_locked());
    if (locked) {
        std::printf("lock_us = %.3f\n", run.loop().locked_time * 1e6);
        run.check("ratio on the divider", run.loop().pins().ratio == ratio);
        run.check("ring within 0.1% of its target at lock", std::fabs(run.frequency_error()) < 1e-3);
        run.check("vctrl inside the table", run.loop().vctrl() > p.vco_vctrl_v.front() &&
                                               run.loop().vctrl() < p.vco_vctrl_v.back());
        run.check("trim inside its range", run.loop().pins().trim > 0 && run.loop().pins().trim < 31);
        run.check("reaches the spreading gear",
                run.until([&] { return run.loop().pins().spreading; }, SPREAD_LIMIT));
        run.check("status reads locked", run.read(STATUS_ADDRESS) & STATUS_LOCKED);
        run.check("holds lock over four modulation periods", [&] {
            const int falls = run.loop().locked_falls;
            run.loop().run_until(run.loop().time() + cycles(4 * PERIOD));
            return run.loop().locked_falls == falls && run.loop().pins().spreading;
        }());
    }
    run.report();
    return run.passed();
}

// STANDBY AND WAKE

bool standby_wake(const Parameters& p) {
    Case run(p, 1);
    run.reset_and_release();
    run.check("locks after reset", run.until_locked());
    run.check("reaches the spreading gear", run.until([&] { return run.loop().pins().spreading; }, SPREAD_LIMIT));
    const int band = run.loop().pins().band, trim = run.loop().pins().trim;
    const int presets = run.loop().preset_rises, calibrations = run.loop().calibrate_rises;

    run.loop().set_standby(true);
    run.check("ring stops in standby", run.until([&] { return !run.loop().pins().run; }, 16));
    run.check("loop held in standby", run.loop().pins().pfd_reset && !run.loop().pins().pump_enable);
    run.check("not locked in standby", !run.loop().pins().locked);
    run.loop().run_until(run.loop().time() + cycles(STANDBY_CYCLES));
    run.loop().set_standby(false);
    const double woken = run.loop().time();
    run.check("relocks after wake", run.until_locked());
    std::printf("relock_us = %.3f\n", (run.loop().locked_time - woken) * 1e6);
    run.check("no park and no search on wake",
            run.loop().preset_rises == presets && run.loop().calibrate_rises == calibrations);
    run.check("band and trim kept", run.loop().pins().band == band && run.loop().pins().trim == trim);
    run.check("spreads again", run.until([&] { return run.loop().pins().spreading; }, SPREAD_LIMIT));
    run.report();
    return run.passed();
}

// RATIO WRITE WHILE LOCKED

bool ratio_write(const Parameters& p) {
    Case run(p, 0);
    run.reset_and_release();
    run.write(RATIO_ADDRESS, 24);
    run.check("locks at N = 24", run.until_locked());
    run.check("reaches the spreading gear", run.until([&] { return run.loop().pins().spreading; }, SPREAD_LIMIT));
    const int presets = run.loop().preset_rises;
    run.write(RATIO_ADDRESS, 32);
    run.check("drops lock on the write", run.until([&] { return !run.loop().pins().locked; }, 64));
    run.check("locks again", run.until_locked());
    run.check("ran the cold start again", run.loop().preset_rises > presets);
    run.check("ratio 32 on the divider", run.loop().pins().ratio == 32);
    run.check("ring within 0.1% of 800 MHz", std::fabs(run.frequency_error()) < 1e-3);
    run.report();
    return run.passed();
}

// REFUSED RATIO

bool refused_ratio(const Parameters& p) {
    Case run(p, 0);
    run.reset_and_release();
    run.write(RATIO_ADDRESS, 20);
    run.check("locks at N = 20", run.until_locked());
    const int presets = run.loop().preset_rises, falls = run.loop().locked_falls;
    run.write(RATIO_ADDRESS, 40);
    run.loop().run_until(run.loop().time() + cycles(2000));
    run.check("ratio unchanged", run.loop().pins().ratio == 20);
    run.check("lock kept, no restart", run.loop().locked_falls == falls && run.loop().preset_rises == presets &&
                                         run.loop().pins().locked);
    run.check("status flags the refused ratio", run.read(STATUS_ADDRESS) & STATUS_RATIO_ERROR);
    run.check("ratio register reads 20", (run.read(RATIO_ADDRESS) & 0x3f) == 20);
    run.report();
    return run.passed();
}

// STANDBY HELD THROUGH RESET

bool standby_through_reset(const Parameters& p) {
    Case run(p, 1);
    run.reset_and_release();
    run.check("locks after reset", run.until_locked());
    run.loop().set_standby(true);
    run.loop().run_until(run.loop().time() + cycles(100));
    run.reset_and_release();
    run.loop().run_until(run.loop().time() + cycles(2000));
    const auto& pins = run.loop().pins();
    run.check("stays in standby after reset", !pins.run && !pins.pump_enable && pins.pfd_reset && !pins.locked);
    const int presets = run.loop().preset_rises;
    run.loop().set_standby(false);
    run.check("locks after wake", run.until_locked());
    run.check("wake after reset runs the cold start", run.loop().preset_rises > presets);
    run.check("ring within 0.1% of its target", std::fabs(run.frequency_error()) < 1e-3);
    run.report();
    return run.passed();
}

// STANDBY DURING A SEARCH

bool standby_during_search(const Parameters& p) {
    Case run(p, 0);
    run.reset_and_release();
    run.check("search starts", run.until([&] { return run.loop().pins().calibrate; }, 1000));
    run.loop().run_until(run.loop().time() + cycles(150));
    run.loop().set_standby(true);
    run.loop().run_until(run.loop().time() + cycles(500));
    run.check("ring stops in standby", !run.loop().pins().run && !run.loop().pins().locked);
    const int presets = run.loop().preset_rises;
    run.loop().set_standby(false);
    run.check("locks after wake", run.until_locked());
    run.check("parks and searches again", run.loop().preset_rises > presets);
    run.check("ring within 0.1% of its target", std::fabs(run.frequency_error()) < 1e-3);
    run.report();
    return run.passed();
}

// DEPTH SERVO
// target is the mean of the codes at which each peak, strobed, stays inside its own threshold.

bool servo(const Parameters& p, int target) {
    Case run(p, 0);
    run.reset_and_release();
    run.write(RATIO_ADDRESS, 24);
    run.check("locks", run.until_locked());
    run.check("reaches the spreading gear", run.until([&] { return run.loop().pins().spreading; }, SPREAD_LIMIT));
    const int searched = run.read(DEPTH_ADDRESS) >> 8 & 63, balance = run.read(BALANCE_ADDRESS) >> 8 & 15;
    std::printf("target_code = %d\nsearched_code = %d\nbalance_code = %d\n", target, searched, balance);
    run.check("search sets the mean of the two threshold codes", searched == target);
    run.check("balance within one code of equal slopes", std::abs(balance - BALANCED) <= 1);

    const int falls = run.loop().locked_falls;
    run.loop().run_until(run.loop().time() + cycles(24 * PERIOD));
    int low = 64, high = -1;
    double top = -1, bottom = 1;
    for (int k = 0; k < 8 * PERIOD; ++k) {
        run.loop().run_until(run.loop().time() + REFERENCE_PERIOD);
        low = std::min(low, run.loop().pins().depth);
        high = std::max(high, run.loop().pins().depth);
        top = std::max(top, run.loop().triangle());
        bottom = std::min(bottom, run.loop().triangle());
    }
    // The thresholds' shift as a count of depth codes, each code moving a peak by half its share
    const double half_code = p.triangle_fraction_per_code / 2;
    const double centre = (top + bottom) / 2 / half_code, shift = p.triangle_comparator_offset_fraction / half_code;
    std::printf("depth_low = %d\ndepth_high = %d\ntriangle_centre_codes = %.3f\nthreshold_shift_codes = %.3f\n", low,
                high, centre, shift);
    run.check("depth settles within one code of the target", low >= target - 1 && high <= target + 1);
    run.check("triangle centred on the thresholds within a code", std::fabs(centre - shift) < 1);
    run.check("still spreading and locked", run.loop().pins().spreading && run.loop().pins().locked &&
                                               run.loop().locked_falls == falls);
    run.report();
    return run.passed();
}

// LOCK WHILE SPREADING
// A locked loop keeps its count within the window over many periods, and a loop that gains or loses
// slip_cycles detector cycles a modulation period must lose lock.

bool spread_locked(const Parameters& p) {
    Case run(p, 0);
    run.reset_and_release();
    run.write(RATIO_ADDRESS, 24);
    run.check("locks", run.until_locked());
    run.check("reaches the spreading gear", run.until([&] { return run.loop().pins().spreading; }, SPREAD_LIMIT));
    const int falls = run.loop().locked_falls;
    run.loop().run_until(run.loop().time() + cycles(32 * PERIOD));
    run.check("holds lock over 32 modulation periods", run.loop().locked_falls == falls &&
                                                           run.loop().pins().spreading && run.loop().pins().locked);
    run.report();
    return run.passed();
}

bool spread_slip(const Parameters& p, int slip_cycles) {
    Case run(p, 0);
    run.reset_and_release();
    run.write(RATIO_ADDRESS, 24);
    run.check("locks", run.until_locked());
    run.check("reaches the spreading gear", run.until([&] { return run.loop().pins().spreading; }, SPREAD_LIMIT));
    run.loop().run_until(run.loop().time() + cycles(4 * PERIOD));
    const int falls = run.loop().locked_falls;
    const double slipped = run.loop().time();
    run.loop().set_slip(static_cast<double>(slip_cycles) / (PERIOD / 2));
    std::printf("slip_cycles = %d\n", slip_cycles);
    const bool lost = run.check("loses lock within three modulation periods",
                                run.until([&] { return !run.loop().pins().locked; }, 3 * PERIOD));
    if (lost) std::printf("loss_us = %.3f\n", (run.loop().unlocked_time - slipped) * 1e6);
    run.check("lock lost once", run.loop().locked_falls == falls + 1);
    run.check("spreading dropped", !run.loop().pins().spreading);
    run.loop().set_slip(0);
    run.check("locks again in the wide gear", run.until_locked(2 * LOCK_LIMIT));
    run.check("spreads again", run.until([&] { return run.loop().pins().spreading; }, SPREAD_LIMIT));
    run.report();
    return run.passed();
}

// LOSS OF LOCK WHILE SPREADING

bool reference_step(const Parameters& p) {
    Case run(p, 0);
    run.reset_and_release();
    run.check("locks", run.until_locked());
    run.check("reaches the spreading gear", run.until([&] { return run.loop().pins().spreading; }, SPREAD_LIMIT));
    run.loop().run_until(run.loop().time() + cycles(4 * PERIOD));
    const double stepped = run.loop().time();
    run.loop().set_reference_step(stepped, 0.01);
    const bool lost = run.check("loses lock within three modulation periods",
                              run.until([&] { return !run.loop().pins().locked; }, 3 * PERIOD));
    if (lost) std::printf("loss_us = %.3f\n", (run.loop().unlocked_time - stepped) * 1e6);
    run.check("spreading dropped", !run.loop().pins().spreading);
    run.check("locks again in the wide gear", run.until_locked(2 * LOCK_LIMIT));
    std::printf("frequency_error = %.5f\n", run.frequency_error());
    run.check("ring follows the stepped reference", std::fabs(run.frequency_error() - 0.01) < 1e-3);
    run.report();
    return run.passed();
}

// CALIBRATION THAT CANNOT SUCCEED

bool no_band(const Parameters& p) {
    Case run(p, 0);
    run.reset_and_release();
    run.write(RATIO_ADDRESS, 32);
    const bool locked = run.until_locked(3 * LOCK_LIMIT);
    run.check("never locks", !locked);
    const int status = run.read(STATUS_ADDRESS);
    run.check("status flags the failure", status & STATUS_FAILED);
    run.check("failure cause reads the band search", (status >> FAILURE_SHIFT & 7) == FAILURE_BAND);
    run.check("status does not read locked", !(status & STATUS_LOCKED));
    run.check("not spreading", !run.loop().pins().spreading);
    run.report();
    return run.passed();
}

}  // namespace

bool bench_case(const Parameters& p, const std::string& name, int target) {
    static const std::map<std::string, std::function<bool(const Parameters&)>> cases = {
        {"cold_16", [](const Parameters& q) { return cold(q, 16); }},
        {"cold_24", [](const Parameters& q) { return cold(q, 24); }},
        {"cold_32", [](const Parameters& q) { return cold(q, 32); }},
        {"standby_wake", standby_wake},
        {"ratio_write", ratio_write},
        {"refused_ratio", refused_ratio},
        {"standby_through_reset", standby_through_reset},
        {"standby_during_search", standby_during_search},
        {"reference_step", reference_step},
        {"spread_locked", spread_locked},
        {"spread_slip_fast", [](const Parameters& q) { return spread_slip(q, 3); }},
        {"spread_slip_slow", [](const Parameters& q) { return spread_slip(q, -3); }},
        {"no_band", no_band},
    };
    bool passed;
    if (name == "servo") {
        if (target < 1 || target > 63) throw std::runtime_error("servo case needs --target-code 1 to 63");
        passed = servo(p, target);
    } else {
        const auto found = cases.find(name);
        if (found == cases.end()) throw std::runtime_error("unknown case " + name);
        passed = found->second(p);
    }
    std::printf("verdict = %s\n", passed ? "pass" : "fail");
    return passed;
}
