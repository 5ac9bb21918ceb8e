#pragma once

#include <memory>
#include <string>

#include "logic.h"
#include "parameters.h"

#include <cmath>
#include <cstdio>

extern std::FILE* pin_trace;

// Provided by the logic that the model is built with
std::unique_ptr<Logic> make_logic();
const char* logic_name();
extern const int RATIO_ADDRESS;

void step_response(const Parameters& p, int band, double vctrl, int trim, double step, int cycles, int ratio,
                   bool settled, bool wide = true);
void filter_response(const Parameters& p, double current, bool wide, double start, double stop, int samples);
void cold_start(const Parameters& p, int ratio, int parity);
void relock(const Parameters& p, int ratio, int parity, long standby_cycles);
void spread_bandwidth(const Parameters& p, int ratio, int band);
// spread_pct, where given, sets the ring's modulation gain so that the triangle's recorded extremes give that
// centre spread
void spreading(const Parameters& p, int ratio, int parity, int periods, int settle_periods,
               const std::string& phase_file, const std::string& edge_file, double spread_pct = NAN);
bool bench_case(const Parameters& p, const std::string& name, int target);
