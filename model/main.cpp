#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>

#include "loop.h"
#include "parameters.h"
#include "scenarios.h"

namespace {

std::map<std::string, std::string> options(int argc, char** argv, int first) {
    std::map<std::string, std::string> found;
    for (int k = first; k < argc; ++k) {
        std::string word = argv[k];
        if (word.rfind("--", 0) != 0 || k + 1 >= argc) throw std::runtime_error("bad option " + word);
        found[word.substr(2)] = argv[++k];
    }
    return found;
}

double number(const std::map<std::string, std::string>& found, const std::string& name, double fallback = NAN) {
    const auto it = found.find(name);
    if (it == found.end()) {
        if (std::isnan(fallback)) throw std::runtime_error("--" + name + " is required");
        return fallback;
    }
    size_t used = 0;
    const double value = std::stod(it->second, &used);
    if (used != it->second.size() || !std::isfinite(value))
        throw std::runtime_error("--" + name + " reads '" + it->second + "'");
    return value;
}

int usage() {
    std::fprintf(stderr,
                 "usage: sscg_model COMMAND --parameters FILE [options]\n"
                 "  step       --band B --vctrl V --trim T --step S --cycles C [--ratio N] [--start given|settled]\n"
                 "             [--gear wide|spread]\n"
                 "  frequency  --band B --vctrl V\n"
                 "  filter     --current I --gear G --start V --stop T [--samples K]\n"
                 "  cold       --ratio N --parity P\n"
                 "  relock     --ratio N --parity P [--standby-cycles C]\n"
                 "  bandwidth  --ratio N --band B\n"
                 "  spread     --ratio N --parity P --periods K --phase-file F --edge-file F [--settle-periods S]\n"
                 "             [--spread-pct S]\n"
                 "  case       --name NAME [--target-code C]\n"
                 "every command takes --trace FILE for a list of the logic's pin changes\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) return usage();
    const std::string command = argv[1];
    try {
        const auto found = options(argc, argv, 2);
        if (!found.count("parameters")) throw std::runtime_error("--parameters is required");
        const Parameters parameters = read_parameters(found.at("parameters"));
        if (parameters.lean && command != "step")
            throw std::runtime_error("a lean parameter file serves the step command alone");
        if (parameters.lean && static_cast<int>(number(found, "trim")) != parameters.lean_trim)
            throw std::runtime_error("the lean parameter file holds the charge curve of another trim code");
        const int ratio = static_cast<int>(number(found, "ratio", 32));
        const int parity = static_cast<int>(number(found, "parity", 0));
        std::printf("logic = %s\n", logic_name());
        if (found.count("trace")) {
            pin_trace = std::fopen(found.at("trace").c_str(), "w");
            if (!pin_trace) throw std::runtime_error("cannot write " + found.at("trace"));
        }

        if (command == "step") {
            const std::string start = found.count("start") ? found.at("start") : "given";
            if (start != "given" && start != "settled") throw std::runtime_error("--start is given or settled");
            const std::string gear = found.count("gear") ? found.at("gear") : "wide";
            if (gear != "wide" && gear != "spread") throw std::runtime_error("--gear is wide or spread");
            step_response(parameters, static_cast<int>(number(found, "band")), number(found, "vctrl"),
                          static_cast<int>(number(found, "trim")), number(found, "step"),
                          static_cast<int>(number(found, "cycles")), ratio, start == "settled", gear == "wide");
        } else if (command == "frequency") {
            const int band = static_cast<int>(number(found, "band"));
            if (band < 0 || band >= BAND_COUNT) throw std::runtime_error("--band must be 0 to 31");
            std::printf("frequency_hz = %.9e\n", parameters.frequency(band, number(found, "vctrl")));
        } else if (command == "filter") {
            filter_response(parameters, number(found, "current"), number(found, "gear") != 0, number(found, "start"),
                            number(found, "stop"), static_cast<int>(number(found, "samples", 20)));
        } else if (command == "cold") {
            cold_start(parameters, ratio, parity);
        } else if (command == "relock") {
            relock(parameters, ratio, parity, static_cast<long>(number(found, "standby-cycles", 50000)));
        } else if (command == "bandwidth") {
            spread_bandwidth(parameters, ratio, static_cast<int>(number(found, "band")));
        } else if (command == "spread") {
            if (!found.count("phase-file") || !found.count("edge-file"))
                throw std::runtime_error("--phase-file and --edge-file are required");
            spreading(parameters, ratio, parity, static_cast<int>(number(found, "periods")),
                      static_cast<int>(number(found, "settle-periods", 12)), found.at("phase-file"),
                      found.at("edge-file"), found.count("spread-pct") ? number(found, "spread-pct") : NAN);
        } else if (command == "case") {
            if (!found.count("name")) throw std::runtime_error("--name is required");
            return bench_case(parameters, found.at("name"), static_cast<int>(number(found, "target-code", 0))) ? 0 : 3;
        } else {
            return usage();
        }
    } catch (const std::exception& problem) {
        std::fprintf(stderr, "sscg_model: %s\n", problem.what());
        return 1;
    }
    return 0;
}
