# saatick: the two commands of the README, and the pieces they are made of.
#   make lock [N=15]   main job: the typical-corner loop (whole transistor IP, logic in d_cosim),
#                      its figures, and doc/lock_tt.png
#   make check         the tests: signoff run signoff/saatick.toml (only SIGNOFF PASS is signed off)
SHELL := /bin/bash
N ?= 15
PY ?= python3
CFG := signoff/saatick.toml

.PHONY: lock check tuning rtl-test plotdeps deps help
help:
	@sed -n '2,5p' Makefile

# Python packages the benches and plots import (numpy in the benches, matplotlib in the plots).
deps:
	@$(PY) -c 'import numpy' 2>/dev/null || $(PY) -m pip install --quiet numpy
plotdeps: deps
	@$(PY) -c 'import matplotlib' 2>/dev/null || $(PY) -m pip install --quiet matplotlib

lock:
	@if ! [[ "$(N)" =~ ^[0-9]+$$ ]] || (( $(N) < 8 || $(N) > 15 )); then \
	  echo "make lock: N=$(N) is outside 8..15 (saatick multiplies the 300 MHz reference by N = 8 to 15); nothing was run or written" >&2; exit 2; fi
	@$(MAKE) --no-print-directory plotdeps
	mkdir -p build
	signoff sim $(CFG) loop --corner tt --at nmul=$(N) | tee build/lock_tt_N$(N).txt
	$(PY) benches/plot_lock.py build/signoff/saatick.sim.loop/spec/loop/tt_nmul_$(N).0/lock.json doc/lock_tt.png

tuning:
	@$(MAKE) --no-print-directory plotdeps
	mkdir -p build
	signoff sim $(CFG) tuning --corner tt | tee build/tuning_tt.txt
	$(PY) benches/plot_tuning.py build/signoff/saatick.sim.tuning/spec/tuning/tt/tuning.json doc/tuning_tt.png

rtl-test:
	$(MAKE) -C rtl test

check: deps
	$(MAKE) --no-print-directory rtl-test
	signoff run $(CFG)
