#include "scenarios.h"
#include "standin_logic.h"

const int RATIO_ADDRESS = 0;

std::unique_ptr<Logic> make_logic() { return std::make_unique<StandInLogic>(); }
const char* logic_name() { return "stand-in"; }
