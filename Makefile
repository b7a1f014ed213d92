# saatick: the two commands of the README, and the pieces they are made of.
#   make lock [N=15]   main job: the typical-corner loop (whole transistor IP, logic in d_cosim),
#                      its figures, and doc/lock_tt.png
#   make check         the tests: the logic's self-check, the measurement tests and
#                      signoff run signoff/saatick.toml (only SIGNOFF PASS is signed off)
SHELL := /bin/bash
N ?= 15
PY ?= python3
CFG := signoff/saatick.toml

.PHONY: lock lock-step check tuning search-tables params tdac por glitch glitch-seeds wireload crossings rtl-test meas-test plotdeps deps help
help:
	@sed -n '2,5p' Makefile

# Python packages the benches and plots import (numpy in the benches, matplotlib in the plots).
deps:
	@$(PY) -c 'import numpy' 2>/dev/null || $(PY) -m pip install --quiet numpy
plotdeps: deps
	@$(PY) -c 'import matplotlib' 2>/dev/null || $(PY) -m pip install --quiet matplotlib

# the typical-corner loop under the project's configuration: 64 reference cycles, 27 to 38 minutes
# with five to nine other simulations on the machine
lock:
	@if ! [[ "$(N)" =~ ^[0-9]+$$ ]] || (( $(N) < 8 || $(N) > 15 )); then \
	  echo "make lock: N=$(N) is outside 8..15 (saatick multiplies the 300 MHz reference by N = 8 to 15); nothing was run or written" >&2; exit 2; fi
	@$(MAKE) --no-print-directory plotdeps
	mkdir -p build/lock
	signoff sim $(CFG) loop --corner tt --at nmul=$(N) --out build/lock/N$(N) | tee build/lock_tt_N$(N).txt
	$(PY) benches/plot_lock.py build/lock/N$(N)/spec/loop/tt_nmul_$(N).0/lock.json doc/lock_tt.png

# review 3-2: the loop's landing (the integral's mean over the last 10 cycles) at the bench's 4 ps step
# against 1 ps and the 0.5 ps reference; it must lie within 0.1 unit of the 0.5 ps run's (about 0.8 ps
# at N = 15 and 1.55 ps at N = 8 would: doc/failures/loop-deck-cost.md). Over 64 cycles the 1 ps leg
# takes about an hour and the 0.5 ps leg two or more, and the 0.5 ps leg stopped at cycle 30 at N = 15
# (doc/failures/loop-fine-step-collapse.md): a missing run fails the check. A configuration in build/
# adds only patience. `make -j2 lock-step`.
STEPS_PS ?= 4 1 0.5
LS := build/lock_step
lock-step: $(foreach s,$(STEPS_PS),$(LS)/N$(N)_$(s)ps.json)
	$(PY) benches/loop.py --steps $^ | tee $(LS)/N$(N)_result.txt

$(LS)/N$(N)_%ps.json:
	@if ! [[ "$(N)" =~ ^[0-9]+$$ ]] || (( $(N) < 8 || $(N) > 15 )); then \
	  echo "make lock-step: N=$(N) is outside 8..15" >&2; exit 2; fi
	mkdir -p $(LS)
	printf 'include = "$(CFG)"\npatience = 8\n' > $(LS)/cfg.toml
	LOOP_TMAX=$*e-12 signoff sim $(LS)/cfg.toml loop --corner tt --at nmul=$(N) \
	  --out $(LS)/N$(N)_$*ps | tee $(LS)/N$(N)_$*ps.txt
	cp $(LS)/N$(N)_$*ps/spec/loop/tt_nmul_$(N).0/lock.json $@   # no lock.json: the run failed

# the tuning bench at tt and its plot
tuning:
	@$(MAKE) --no-print-directory plotdeps
	mkdir -p build/tuning
	signoff sim $(CFG) tuning --corner tt --out build/tuning/tt | tee build/tuning_tt.txt
	$(PY) benches/plot_tuning.py build/tuning/tt/spec/tuning/tt/tuning.json doc/tuning_tt.png

# the band search's tables in rtl/saatick_pkg.sv from the tuning bench's nominal netlist at the five
# corners, one corner at a time (5 to 8 minutes a corner)
search-tables:
	$(PY) benches/tuning/gen_pkg.py

# the model parameter files of the five corners (model/params/*.txt): the model bench's
# characterisation under signoff, one corner at a time (131 to 198 s a corner on a quiet machine)
params:
	$(PY) model/params/generate.py

# review 4-18: the tdac's unit line while the units toggle as in acquisition, at the band search's
# codes of ss_cold N = 8; a short bench of its own in a configuration in build/
CHAIN_CELLS := "bias", "banddac", "tdac", "rcdac", "ringbias"
tdac: deps
	mkdir -p build/tdac
	printf 'include = "$(CFG)"\n\n[[bench]]\nname = "tdac"\ncommand = "python3 benches/tdac.py"\ncell = [%s]\nminutes = 10\n' \
	  '$(CHAIN_CELLS)' > build/tdac/cfg.toml
	signoff sim build/tdac/cfg.toml tdac --corner ss_cold --out build/tdac/ss_cold | tee build/tdac_ss_cold.txt
	grep -q '^unit_state_errors = 0$$' build/tdac/ss_cold/spec/tdac/ss_cold/command.log

# review 4-17: the power-on hold (cells/por.sp) at the five corners: its release and re-arm levels
# swept in DC, and the hold line on supply ramps of 0.2 ns, 2 ns and 1 us; a bench of its own in a
# configuration in build/ (`make -j5 por`)
POR := build/por
por: $(foreach c,tt ss_cold ss_hot ff_cold ff_hot,$(POR)/$(c).txt)
	@! grep -H FAIL $^
	@grep -H -E '^[a-z_0-9.]+ = ' $(patsubst %.txt,%_command.log,$^)

$(POR)/cfg.toml:
	mkdir -p $(POR)
	printf 'include = "$(CFG)"\n\n[[bench]]\nname = "por"\ncommand = "python3 benches/por.py"\ncell = ["por"]\nminutes = 5\n' > $@

$(POR)/%.txt: $(POR)/cfg.toml
	signoff sim $(POR)/cfg.toml por --corner $* --out $(POR)/$* > $@ 2>&1 || true
	cp $(POR)/$*/spec/por/$*/command.log $(POR)/$*_command.log

# the glitch bench at tt (seed s101 at N = 15 and 8, as in the sign-off) and doc/glitch_tt.png
glitch:
	@$(MAKE) --no-print-directory plotdeps
	mkdir -p build/glitch
	signoff sim $(CFG) glitch --corner tt --out build/glitch/tt | tee build/glitch_tt.txt
	$(PY) benches/plot_glitch.py build/glitch/tt/spec/glitch/tt doc/glitch_tt.png

# the glitch bench's eight seeds at every corner, beyond what fits the sign-off's cap (about 15 to
# 25 minutes a seed on one thread); a configuration in build/ adds only patience. `make -j5 glitch-seeds`
GS := build/glitch_seeds
glitch-seeds: $(foreach c,tt ss_cold ss_hot ff_cold ff_hot,$(GS)/$(c).txt)
	@grep -H -E '^(min_pulse_pct|not_low_events|retain_delay_m..._ps) = ' $^

$(GS)/%.txt:
	mkdir -p $(GS)
	printf 'include = "$(CFG)"\npatience = 12\n' > $(GS)/cfg_$*.toml
	GLITCH_SEEDS=8 signoff sim $(GS)/cfg_$*.toml glitch --corner $* --out $(GS)/$* > $@ 2>&1 || true
	cp $(GS)/$*/spec/glitch/$*/command.log $(GS)/$*_command.log

# The wire-load study, the stand-in for layout: every corner bench at every corner with the ring's
# and the retention stage's wire loads at their nominal value (nom, cwire_osc 0.15 fF) and doubled
# (dbl, 0.3 fF), one run a target, so `make -j8 wireload` shares the cores. The logic bench reads
# no netlist, so no wire load reaches it. The runs share the cores eight at a time, so a configuration
# in build/ adds patience (3) to the project's; benches/wireload.py writes doc/wireload.md from them.
WL := build/wireload
WL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
WL_BENCHES ?= tuning model match glitch
cw_nom := 0.15e-15
cw_dbl := 0.3e-15
WL_RUNS := $(foreach l,nom dbl,$(foreach c,$(WL_CORNERS),$(foreach b,$(WL_BENCHES),$(WL)/$(l)/$(b)_$(c).txt) \
             $(WL)/$(l)/loop_$(c)_N8.txt $(WL)/$(l)/loop_$(c)_N15.txt))
wireload: $(WL_RUNS)
	$(PY) benches/wireload.py $(WL) doc/wireload.md --commit $$(git rev-parse --short HEAD) --causes doc/wireload_causes.md

define wl_rules
$(WL)/$(1)/loop_%.txt: $(WL)/cfg.toml
	mkdir -p $(WL)/$(1)
	signoff sim $(WL)/cfg.toml loop --corner $$(firstword $$(subst _N, ,$$*)) --at nmul=$$(lastword $$(subst _N, ,$$*)) \
	  --at cwire_osc=$(cw_$(1)) --out $(WL)/$(1)/loop_$$* > $$@ 2>&1 || true

$(WL)/$(1)/%.txt: $(WL)/cfg.toml
	mkdir -p $(WL)/$(1)
	signoff sim $(WL)/cfg.toml $$(firstword $$(subst _, ,$$*)) --corner $$(patsubst $$(firstword $$(subst _, ,$$*))_%,%,$$*) \
	  --at cwire_osc=$(cw_$(1)) --out $(WL)/$(1)/$$* > $$@ 2>&1 || true
endef
$(WL)/cfg.toml:
	mkdir -p $(WL)
	printf 'include = "$(CFG)"\npatience = 3\n' > $@

$(foreach l,nom dbl,$(eval $(call wl_rules,$(l))))

# Crossing runs, outside CI: each block's shortest bench once at the crossings that the
# specification's ranges allow (0.665 to 0.735 V, -40 to 125 C): slow and cold at high supply, fast
# and hot at low supply, the passives at the end opposite to the devices. tuning holds the chain and
# the ring at their extreme codes, model every block's short characterisation and the model loop,
# tdac the thermometer DAC's unit line. `make -j6 crossings`; the results are recorded in
# doc/crossings.md.
XC := build/crossings
at_slowcold_hv := --corner ss_cold --at vdd=0.735 --at rscale=0.85 --at cscale=0.85
at_fasthot_lv := --corner ff_hot --at vdd=0.665 --at rscale=1.15 --at cscale=1.15
XC_RUNS := $(foreach x,slowcold_hv fasthot_lv,$(foreach b,tuning model tdac,$(XC)/$(b)_$(x).txt))
crossings: $(XC_RUNS)
	@grep -H -E '^row |FAIL' $^ || true

$(XC)/cfg.toml:
	mkdir -p $(XC)
	printf 'include = "$(CFG)"\npatience = 3\n\n[[bench]]\nname = "tdac"\ncommand = "python3 benches/tdac.py"\ncell = [%s]\nminutes = 10\n' \
	  '$(CHAIN_CELLS)' > $@

$(XC)/%.txt: $(XC)/cfg.toml
	signoff sim $(XC)/cfg.toml $(firstword $(subst _, ,$*)) $(at_$(patsubst $(firstword $(subst _, ,$*))_%,%,$*)) \
	  --out $(XC)/$* > $@ 2>&1 || true

rtl-test:
	$(MAKE) -C rtl test

# the measurement tests of review 3-4 (tests/meas, unittest)
meas-test: deps
	$(PY) tests/run_meas.py

check: deps
	$(MAKE) --no-print-directory rtl-test
	$(MAKE) --no-print-directory meas-test
	signoff run $(CFG)
