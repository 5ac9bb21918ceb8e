CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BUILD ?= build
VERILATOR ?= verilator
LOGIC ?= $(wildcard ../logic/*.sv)

MODEL := parameters.cpp loop.cpp scenarios.cpp cases.cpp main.cpp
HEADERS := $(wildcard *.h)

.PHONY: all analog clean

all: $(BUILD)/sscg_model

# Model around the Verilated sscg_logic
$(BUILD)/sscg_model: $(MODEL) verilated_logic.cpp $(HEADERS) $(LOGIC)
	mkdir -p $(BUILD)
	$(VERILATOR) --cc --exe --build -j 1 -O3 --top-module sscg_logic -Mdir $(BUILD)/verilated \
		-CFLAGS "-O2 -std=c++17 -I$(CURDIR)" -o sscg_model $(LOGIC) $(addprefix $(CURDIR)/,$(MODEL) verilated_logic.cpp)
	cp $(BUILD)/verilated/sscg_model $@

# Analog part alone, for its unit tests
analog: $(BUILD)/sscg_model_analog

$(BUILD)/sscg_model_analog: $(MODEL) analog_factory.cpp $(HEADERS)
	mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $(MODEL) analog_factory.cpp

clean:
	rm -rf $(BUILD)
