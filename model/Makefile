CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BUILD ?= build
VERILATOR ?= verilator
LOGIC ?= $(wildcard ../logic/*.sv)

MODEL := parameters.cpp loop.cpp scenarios.cpp main.cpp
HEADERS := $(wildcard *.h)

.PHONY: all standin clean

all: $(BUILD)/sscg_model

# Model around the Verilated sscg_logic
$(BUILD)/sscg_model: $(MODEL) verilated_logic.cpp $(HEADERS) $(LOGIC)
	$(VERILATOR) --cc --exe --build -j 1 -O3 --top-module sscg_logic -Mdir $(BUILD)/verilated \
		-CFLAGS "-O2 -std=c++17 -I$(CURDIR)" -o sscg_model $(LOGIC) $(addprefix $(CURDIR)/,$(MODEL) verilated_logic.cpp)
	cp $(BUILD)/verilated/sscg_model $@

# Model around the C++ stand-in sequencer, for development of the model alone
standin: $(BUILD)/sscg_model_standin

$(BUILD)/sscg_model_standin: $(MODEL) standin_logic.cpp standin_factory.cpp $(HEADERS)
	mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $(MODEL) standin_logic.cpp standin_factory.cpp

clean:
	rm -rf $(BUILD)
