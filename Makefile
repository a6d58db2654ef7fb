# cinlna-sg13: build and test entry points.
#   make          netlists, logic, every bench at tt, results table and plots in docs/
#   make test     known-answer tests, then the sign-off run at every corner with mismatch
SHELL := /bin/bash
CELLS   := lna_cg lna_nc lna_bias lna_det lna_mux
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
PY      := python3
XHOME   := build/xhome

.PHONY: all netlist rtl schematics test clean layout noise-shares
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

# Contributors' shares of the output noise at tt, on the schematics (they name devices, G4).
noise-shares: netlist rtl
	signoff sim signoff/cinlna.toml noise_shares --corner tt --samples 0 --schematic
	@grep -h 'noise shares' build/signoff/cinlna.sim.noise_shares/spec/noise_shares/tt/run.log

# Layouts of the drawn cells: one KLayout script each, IHP PCells (kit-and-tools.md, Layout).
layout: build/layout/lna_nc.gds

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< >build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }

# The schematic's picture in docs/ (generated: xschem's SVG through ImageMagick).
docs/%_sch.png: xschem/%.sch
	@mkdir -p build $(XHOME)/.xschem
	HOME=$(abspath $(XHOME)) xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set svg_font_name DejaVu-Sans' \
	  --svg --plotfile build/$*_sch.svg $< >/dev/null 2>&1
	sed -i 's/stroke-width: 0.550673/stroke-width: 1.2/; s/text {font-family: DejaVu-Sans;}/text {font-family: DejaVu Sans;}/' build/$*_sch.svg
	convert -font DejaVu-Sans -density 288 build/$*_sch.svg -background white -flatten -trim +repage \
	  -resize 1600x -colors 64 PNG8:$@

clean:
	rm -rf build
