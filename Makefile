# cinlna-sg13: build and test entry points.
#   make          netlists, logic, every bench at tt, results table and plots in docs/
#   make test     known-answer tests, then the sign-off run at every corner with mismatch
SHELL := /bin/bash
CELLS   := lna_cg lna_nc lna_bias lna_det lna_mux
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
PY      := python3
XHOME   := build/xhome

.PHONY: all netlist rtl schematics test clean
# the commit a run is made at, with +changes when tracked files differ from it (for report.py)
record_commit = { git rev-parse --short HEAD 2>/dev/null || echo unknown; } | tr -d '\n' >$(1); \
  git diff --quiet HEAD -- 2>/dev/null || printf '+changes' >>$(1)
BENCHES := ac stab noise power feedcut p1db testmode ctrl

# Main job: netlists, logic, every bench at tt, then the results table and plots in docs/.
all: netlist rtl
	@mkdir -p build && $(call record_commit,build/sim-commit.txt)
	@for b in $(BENCHES); do signoff sim signoff/cinlna.toml $$b --corner tt --samples 0 || exit 1; done
	$(PY) python/cinlna/report.py --runs 'build/signoff/cinlna.sim.*' --out docs \
	  --run-name 'make (signoff sim, tt)' --commit-file build/sim-commit.txt

# The schematic of lna_bias is written by its drafting script (lna_nc.sch is drawn by hand).
schematics:
	$(PY) xschem/draft_cells.py

# Known-answer tests of the measurement code, then the sign-off run at every corner, with the
# mismatch samples; its wall time is printed (design review F11).
test: netlist rtl
	$(PY) -m pytest -q tests
	@mkdir -p build && $(call record_commit,build/run-commit.txt)
	@start=$$(date +%s); signoff run signoff/cinlna.toml; rc=$$?; \
	  echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; exit $$rc

netlist: $(NETLISTS)

# xschem wants a HOME with a .xschem folder; one of our own keeps runs apart from the user's.
build/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	@mkdir -p build $(XHOME)/.xschem
	HOME=$(abspath $(XHOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o build $< >build/$*.xschem.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/$*.xschem.log; exit 1; }

# lna_ctrl compiled for Icarus: the .vvp that benches load through XSPICE d_cosim (simulation="ivlng").
rtl: build/rtl/lna_ctrl.vvp

build/rtl/lna_ctrl.vvp: rtl/lna_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s lna_ctrl -o $@ $<

clean:
	rm -rf build
