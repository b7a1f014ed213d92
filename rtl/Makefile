# saatick logic: lint, self-check (Verilator and Icarus), Yosys read.
#   make -C rtl test    runs tb_ctrl in both simulators; last line "<N> passed, <M> failed"
#   make -C rtl lint    verilator --lint-only -Wall
#   make -C rtl yosys   read_slang + synth -top saatick_ctrl (reads, no flow)
RTL   := saatick_ctrl.sv loopfilter.sv lockdet.sv
WRAP  := saatick_cosim.sv
BUILD ?= build
export TMPDIR := /tmp
MAKEFLAGS += --no-print-directory

.PHONY: test lint yosys clean
test: $(BUILD)/vl.log $(BUILD)/iv.log
	@cat $(BUILD)/vl.log $(BUILD)/iv.log | grep -v " passed, " || true
	@awk '/ passed, .* failed/ {sub(/^[a-z]+: /, ""); p += $$1; f += $$3} END {printf "%d passed, %d failed\n", p, f; exit (f > 0 || p == 0)}' \
	    $(BUILD)/vl.log $(BUILD)/iv.log

$(BUILD)/vl.log: tb_ctrl.sv $(RTL)
	@mkdir -p $(BUILD)
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module tb_ctrl \
	    --Mdir $(BUILD)/vl -o tb_ctrl tb_ctrl.sv $(RTL) > $(BUILD)/vl_build.log 2>&1
	$(BUILD)/vl/tb_ctrl | sed 's/^/verilator: /' > $@
	@grep -q " passed, " $@ || echo "0 passed, 1 failed" >> $@

$(BUILD)/iv.log: tb_ctrl.sv $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -s tb_ctrl -o $(BUILD)/tb_ctrl.vvp tb_ctrl.sv $(RTL)
	vvp -n $(BUILD)/tb_ctrl.vvp | sed 's/^/icarus: /' > $@
	@grep -q " passed, " $@ || echo "0 passed, 1 failed" >> $@

lint:
	verilator --lint-only -Wall --top-module saatick_cosim $(WRAP) $(RTL)

yosys:
	yosys -q -p 'read_slang $(RTL); synth -top saatick_ctrl; stat' | tail -40

clean:
	rm -rf $(BUILD)
