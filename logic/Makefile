# Calibration logic images

LOGIC_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR  := $(patsubst %/,%,$(dir $(LOGIC_DIR)))
BUILD_DIR := $(ROOT_DIR)/build/logic

IVERILOG ?= iverilog

SOURCES := $(LOGIC_DIR)/sar_ctrl_cosim.sv $(LOGIC_DIR)/sar_ctrl.sv

.PHONY: all clean

all: $(BUILD_DIR)/sar_ctrl.vvp

# Compile the image that d_cosim loads through ivlng
$(BUILD_DIR)/sar_ctrl.vvp: $(SOURCES) | $(BUILD_DIR)
	$(IVERILOG) -g2012 -Wall -s sar_ctrl_cosim -o $@ $(SOURCES)

$(BUILD_DIR):
	mkdir -p $@

clean:
	rm -f $(BUILD_DIR)/sar_ctrl.vvp
