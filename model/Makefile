CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BUILD ?= build
VERILATOR ?= verilator
LOGIC_DIR ?= ../logic

COMMON := parameters.cpp loop.cpp scenarios.cpp main.cpp
HEADERS := $(wildcard *.h)

.PHONY: all standin verilated clean

all: verilated

standin: $(BUILD)/sscg_model_standin

$(BUILD)/sscg_model_standin: $(COMMON) standin_logic.cpp standin_factory.cpp $(HEADERS)
	mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $(COMMON) standin_logic.cpp standin_factory.cpp

clean:
	rm -rf $(BUILD)
