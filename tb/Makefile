# Logic testbench

BUILD := ../build/logic
RTL := $(addprefix ../,$(shell cat ../rtl/sources.f))

.PHONY: check

check: $(BUILD)/logic_tb.vvp
	vvp -n $<

$(BUILD)/logic_tb.vvp: $(RTL) logic_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ -s logic_tb $(RTL) logic_tb.sv
