#include "scenarios.h"

const int RATIO_ADDRESS = 0;

// No logic: its pins stay at their reset levels, which serves the commands that hold them fixed (filter, step,
// bandwidth) and fails the others
std::unique_ptr<Logic> make_logic() { return std::make_unique<FixedLogic>(LogicOutputs()); }
const char* logic_name() { return "none, pins held at their reset levels"; }
