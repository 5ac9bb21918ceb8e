#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>

#include "loop.h"
#include "scenarios.h"

namespace {

constexpr long RESET_CYCLES = 8;
constexpr long LOCK_LIMIT = 5000;             // reference cycles from a start to lock
constexpr long SPREAD_LIMIT = 40000;          // reference cycles from lock to spreading
constexpr long STANDBY_CYCLES = 50000;        // 1 ms
constexpr long PERIOD = 2 * 768;
constexpr int STATUS_ADDRESS = 2;
constexpr int STATUS_LOCKED = 1 << 0, STATUS_FAILED = 1 << 3, STATUS_RATIO_ERROR = 1 << 4;

double cycles(long count) { return count * REFERENCE_PERIOD; }

class Case {
public:
    Case(const Parameters& p, int parity) : p_(p), logic_(make_logic()), loop_(p, *logic_, parity) {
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

    // Ring frequency from the feedback edges of the last count detector cycles, against its target
    double frequency_error(int count = 32) {
        const auto& edges = loop_.feedback_rises;
        if (edges.size() < static_cast<size_t>(count + 1)) return NAN;
        const double span = edges.back() - edges[edges.size() - 1 - count];
        return span / (count * DETECTOR_PERIOD) - 1;
    }

    bool check(const std::string& what, bool good) {
        std::printf("check %-48s %s\n", what.c_str(), good ? "pass" : "FAIL");
        passed_ = passed_ && good;
        return good;
    }

    bool passed() const { return passed_; }

    void report() {
        std::printf("time_us = %.3f\nband = %d\ntrim = %d\nratio = %d\ndepth = %d\nvctrl_v = %.4f\n",
                    loop_.time() * 1e6, loop_.pins().band, loop_.pins().trim, loop_.pins().ratio,
                    loop_.pins().depth, loop_.vctrl());
    }

private:
    const Parameters& p_;
    std::unique_ptr<Logic> logic_;
    Loop loop_;
    bool passed_ = true;
};

// COLD START

bool cold(const Parameters& p, int ratio) {
    Case c(p, 0);
    c.reset_and_release();
    c.write(RATIO_ADDRESS, ratio);
    const bool locked = c.check("locks after reset", c.until_locked());
    if (locked) {
        std::printf("lock_us = %.3f\n", c.loop().locked_time * 1e6);
        c.check("ratio on the divider", c.loop().pins().ratio == ratio);
        c.check("ring within 0.1% of its target at lock", std::fabs(c.frequency_error()) < 1e-3);
        c.check("vctrl inside the table", c.loop().vctrl() > p.vco_vctrl_v.front() &&
                                               c.loop().vctrl() < p.vco_vctrl_v.back());
        c.check("trim inside its range", c.loop().pins().trim > 0 && c.loop().pins().trim < 31);
        c.check("reaches the spreading gear",
                c.until([&] { return c.loop().pins().spreading; }, SPREAD_LIMIT));
        c.check("status reads locked", c.read(STATUS_ADDRESS) & STATUS_LOCKED);
        c.check("holds lock over four modulation periods", [&] {
            const int falls = c.loop().locked_falls;
            c.loop().run_until(c.loop().time() + cycles(4 * PERIOD));
            return c.loop().locked_falls == falls && c.loop().pins().spreading;
        }());
    }
    c.report();
    return c.passed();
}

// STANDBY AND WAKE

bool standby_wake(const Parameters& p) {
    Case c(p, 1);
    c.reset_and_release();
    c.check("locks after reset", c.until_locked());
    c.check("reaches the spreading gear", c.until([&] { return c.loop().pins().spreading; }, SPREAD_LIMIT));
    const int band = c.loop().pins().band, trim = c.loop().pins().trim;
    const int presets = c.loop().preset_rises, calibrations = c.loop().calibrate_rises;

    c.loop().set_standby(true);
    c.check("ring stops in standby", c.until([&] { return !c.loop().pins().run; }, 16));
    c.check("loop held in standby", c.loop().pins().pfd_reset && !c.loop().pins().pump_enable);
    c.check("not locked in standby", !c.loop().pins().locked);
    c.loop().run_until(c.loop().time() + cycles(STANDBY_CYCLES));
    c.loop().set_standby(false);
    const double woken = c.loop().time();
    c.check("relocks after wake", c.until_locked());
    std::printf("relock_us = %.3f\n", (c.loop().locked_time - woken) * 1e6);
    c.check("no park and no search on wake",
            c.loop().preset_rises == presets && c.loop().calibrate_rises == calibrations);
    c.check("band and trim kept", c.loop().pins().band == band && c.loop().pins().trim == trim);
    c.check("spreads again", c.until([&] { return c.loop().pins().spreading; }, SPREAD_LIMIT));
    c.report();
    return c.passed();
}

// RATIO WRITE WHILE LOCKED

bool ratio_write(const Parameters& p) {
    Case c(p, 0);
    c.reset_and_release();
    c.write(RATIO_ADDRESS, 24);
    c.check("locks at N = 24", c.until_locked());
    c.check("reaches the spreading gear", c.until([&] { return c.loop().pins().spreading; }, SPREAD_LIMIT));
    const int presets = c.loop().preset_rises;
    c.write(RATIO_ADDRESS, 32);
    c.check("drops lock on the write", c.until([&] { return !c.loop().pins().locked; }, 64));
    c.check("locks again", c.until_locked());
    c.check("ran the cold start again", c.loop().preset_rises > presets);
    c.check("ratio 32 on the divider", c.loop().pins().ratio == 32);
    c.check("ring within 0.1% of 800 MHz", std::fabs(c.frequency_error()) < 1e-3);
    c.report();
    return c.passed();
}

// REFUSED RATIO

bool refused_ratio(const Parameters& p) {
    Case c(p, 0);
    c.reset_and_release();
    c.write(RATIO_ADDRESS, 20);
    c.check("locks at N = 20", c.until_locked());
    const int presets = c.loop().preset_rises, falls = c.loop().locked_falls;
    c.write(RATIO_ADDRESS, 40);
    c.loop().run_until(c.loop().time() + cycles(2000));
    c.check("ratio unchanged", c.loop().pins().ratio == 20);
    c.check("lock kept, no restart", c.loop().locked_falls == falls && c.loop().preset_rises == presets &&
                                         c.loop().pins().locked);
    c.check("status flags the refused ratio", c.read(STATUS_ADDRESS) & STATUS_RATIO_ERROR);
    c.check("ratio register reads 20", (c.read(RATIO_ADDRESS) & 0x3f) == 20);
    c.report();
    return c.passed();
}

// STANDBY HELD THROUGH RESET

bool standby_through_reset(const Parameters& p) {
    Case c(p, 1);
    c.reset_and_release();
    c.check("locks after reset", c.until_locked());
    c.loop().set_standby(true);
    c.loop().run_until(c.loop().time() + cycles(100));
    c.reset_and_release();
    c.loop().run_until(c.loop().time() + cycles(2000));
    const auto& pins = c.loop().pins();
    c.check("stays in standby after reset", !pins.run && !pins.pump_enable && pins.pfd_reset && !pins.locked);
    const int presets = c.loop().preset_rises;
    c.loop().set_standby(false);
    c.check("locks after wake", c.until_locked());
    c.check("wake after reset runs the cold start", c.loop().preset_rises > presets);
    c.check("ring within 0.1% of its target", std::fabs(c.frequency_error()) < 1e-3);
    c.report();
    return c.passed();
}

// STANDBY DURING A SEARCH

bool standby_during_search(const Parameters& p) {
    Case c(p, 0);
    c.reset_and_release();
    c.check("search starts", c.until([&] { return c.loop().pins().calibrate; }, 1000));
    c.loop().run_until(c.loop().time() + cycles(150));
    c.loop().set_standby(true);
    c.loop().run_until(c.loop().time() + cycles(500));
    c.check("ring stops in standby", !c.loop().pins().run && !c.loop().pins().locked);
    const int presets = c.loop().preset_rises;
    c.loop().set_standby(false);
    c.check("locks after wake", c.until_locked());
    c.check("parks and searches again", c.loop().preset_rises > presets);
    c.check("ring within 0.1% of its target", std::fabs(c.frequency_error()) < 1e-3);
    c.report();
    return c.passed();
}

// DEPTH SERVO

bool servo(const Parameters& p, int target) {
    Case c(p, 0);
    c.reset_and_release();
    c.write(RATIO_ADDRESS, 24);
    c.check("locks", c.until_locked());
    c.check("reaches the spreading gear", c.until([&] { return c.loop().pins().spreading; }, SPREAD_LIMIT));
    c.loop().run_until(c.loop().time() + cycles(12 * PERIOD));
    int low = 64, high = -1;
    for (int k = 0; k < 4 * PERIOD; ++k) {
        c.loop().run_until(c.loop().time() + REFERENCE_PERIOD);
        low = std::min(low, c.loop().pins().depth);
        high = std::max(high, c.loop().pins().depth);
    }
    std::printf("target_code = %d\ndepth_low = %d\ndepth_high = %d\n", target, low, high);
    c.check("depth settles within one code of the target", low >= target - 1 && high <= target + 1);
    c.check("still spreading", c.loop().pins().spreading && c.loop().pins().locked);
    c.report();
    return c.passed();
}

// LOSS OF LOCK WHILE SPREADING

bool reference_step(const Parameters& p) {
    Case c(p, 0);
    c.reset_and_release();
    c.check("locks", c.until_locked());
    c.check("reaches the spreading gear", c.until([&] { return c.loop().pins().spreading; }, SPREAD_LIMIT));
    c.loop().run_until(c.loop().time() + cycles(4 * PERIOD));
    const double stepped = c.loop().time();
    c.loop().set_reference_step(stepped, 0.01);
    const bool lost = c.check("loses lock within three modulation periods",
                              c.until([&] { return !c.loop().pins().locked; }, 3 * PERIOD));
    if (lost) std::printf("loss_us = %.3f\n", (c.loop().unlocked_time - stepped) * 1e6);
    c.check("spreading dropped", !c.loop().pins().spreading);
    c.check("locks again in the wide gear", c.until_locked(2 * LOCK_LIMIT));
    c.check("ring follows the stepped reference", std::fabs(c.frequency_error() + 0.01 / 1.01) < 1e-3);
    c.report();
    return c.passed();
}

// CALIBRATION THAT CANNOT SUCCEED

bool no_band(const Parameters& p) {
    Case c(p, 0);
    c.reset_and_release();
    c.write(RATIO_ADDRESS, 32);
    const bool locked = c.until_locked(3 * LOCK_LIMIT);
    c.check("never locks", !locked);
    const int status = c.read(STATUS_ADDRESS);
    std::printf("status = 0x%04x\n", status);
    c.check("status flags the failure", status & STATUS_FAILED);
    c.check("status does not read locked", !(status & STATUS_LOCKED));
    c.check("not spreading", !c.loop().pins().spreading);
    c.report();
    return c.passed();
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
