# saatick logic: self-check in Verilator and Icarus, lint, synthesis read, acquisition sweep.
RTL   := saatick_pkg.sv saatick_ctrl.sv regs.sv seq.sv bandsearch.sv divmon.sv clkstop.sv \
         loopfilter.sv lockdet.sv recenter.sv
WRAP  := saatick_cosim.sv
TB    := tb_osc.sv tb_ctrl.sv
BUILD ?= build
export TMPDIR := /tmp
MAKEFLAGS += --no-print-directory
VFLAGS := --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style

.PHONY: test lint yosys acq steps search delay clean
LOGS  := $(BUILD)/vl.log $(BUILD)/iv.log $(BUILD)/vlc.log $(BUILD)/ivc.log
test: $(LOGS)
	@grep -h "FAIL\|MISS\|info:" $(LOGS) || true
	@awk '/ passed, .* failed/ {sub(/^[a-z]+: /, ""); p += $$1; f += $$3} END {printf "%d passed, %d failed\n", p, f; exit (f > 0 || p == 0)}' \
	    $(LOGS)

$(BUILD)/vl.log: $(TB) $(RTL)
	@mkdir -p $(BUILD)
	verilator $(VFLAGS) --top-module tb_ctrl --Mdir $(BUILD)/vl -o tb_ctrl $(RTL) $(TB) > $(BUILD)/vl_build.log 2>&1 \
	    || { echo "verilator: 0 passed, 1 failed (build, see $(BUILD)/vl_build.log)" > $@; exit 0; }
	$(BUILD)/vl/tb_ctrl +verilator+error+limit+100 | sed 's/^/verilator: /' > $@ 2>&1 || true
	@grep -q " passed, " $@ || echo "verilator: 0 passed, 1 failed (no result line)" >> $@

$(BUILD)/iv.log: $(TB) $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -s tb_ctrl -o $(BUILD)/tb_ctrl.vvp $(RTL) $(TB) > $(BUILD)/iv_build.log 2>&1 \
	    || { echo "icarus: 0 passed, 1 failed (build, see $(BUILD)/iv_build.log)" > $@; exit 0; }
	vvp -n $(BUILD)/tb_ctrl.vvp | sed 's/^/icarus: /' > $@ 2>&1 || true
	@grep -q " passed, " $@ || echo "icarus: 0 passed, 1 failed (no result line)" >> $@

$(BUILD)/vlc.log: tb_cosim.sv $(WRAP) $(RTL)
	@mkdir -p $(BUILD)
	verilator $(VFLAGS) --top-module tb_cosim --Mdir $(BUILD)/vlc -o tb_cosim $(RTL) $(WRAP) tb_cosim.sv > $(BUILD)/vlc_build.log 2>&1 \
	    || { echo "verilator: 0 passed, 1 failed (build, see $(BUILD)/vlc_build.log)" > $@; exit 0; }
	$(BUILD)/vlc/tb_cosim | sed 's/^/verilator: /' > $@ 2>&1 || true
	@grep -q " passed, " $@ || echo "verilator: 0 passed, 1 failed (no result line)" >> $@

$(BUILD)/ivc.log: tb_cosim.sv $(WRAP) $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -s tb_cosim -o $(BUILD)/tb_cosim.vvp $(RTL) $(WRAP) tb_cosim.sv > $(BUILD)/ivc_build.log 2>&1 \
	    || { echo "icarus: 0 passed, 1 failed (build, see $(BUILD)/ivc_build.log)" > $@; exit 0; }
	vvp -n $(BUILD)/tb_cosim.vvp | sed 's/^/icarus: /' > $@ 2>&1 || true
	@grep -q " passed, " $@ || echo "icarus: 0 passed, 1 failed (no result line)" >> $@

# cycle model of acquisition around loopfilter and lockdet: landing error +-5 units, five units
# u, initial error 85 to 115 ps, three preset fractions (review 3-1); then either sign of a 100
# to 130 ps error at landings 3 to 12 (review 4-19)
acq: $(BUILD)/acq.log
	@grep "^acq:" $(BUILD)/acq.log
$(BUILD)/acq.log: tb_acq.sv loopfilter.sv lockdet.sv
	@mkdir -p $(BUILD)
	verilator $(VFLAGS) --top-module tb_acq --Mdir $(BUILD)/acq -o tb_acq saatick_pkg.sv loopfilter.sv lockdet.sv tb_acq.sv \
	    > $(BUILD)/acq_build.log 2>&1
	$(BUILD)/acq/tb_acq +range=5 > $@
	$(BUILD)/acq/tb_acq +sign >> $@

# the same cycle model in tracking: 30 ps phase and 0.1 % frequency steps, no fallback (review R7)
steps: $(BUILD)/acq.log
	$(BUILD)/acq/tb_acq +steps | grep "^steps:"

# the band search as the tuning bench runs it (benches/lib/searchrtl.py), on a made-up ring
search:
	python3 ../benches/lib/searchrtl.py

# the logic's delay estimate from the flow's Liberty, and its value in saatick_pkg.sv
delay:
	python3 logic_delay.py --check

lint:
	verilator --lint-only -Wall --top-module saatick_cosim $(RTL) $(WRAP)

# synthesis read: no latches, no initial blocks or delays in synthesised code (read_slang
# refuses them), check -assert clean
yosys:
	@mkdir -p $(BUILD)
	yosys -l $(BUILD)/yosys.log -p 'read_slang -D SYNTHESIS $(RTL); synth -top saatick_ctrl; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR_* t:$$sr; stat' > /dev/null
	@sed -n '/=== saatick_ctrl ===/,/^$$/p;/=== saatick_ctrl ===/,/DFF_PN1_/p' $(BUILD)/yosys.log | grep -i " cells\|dff" | sort -u

clean:
	rm -rf $(BUILD)
