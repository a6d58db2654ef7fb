#!/usr/bin/env bash
# ctrl: lna_ctrl's own checks, run from the project's root (command bench, no corners).
#   simulation  iverilog -g2012 + vvp of rtl/lna_ctrl_tb.sv        -> failures = N
#   lint        verilator --lint-only -Wall of rtl/lna_ctrl.sv     -> lint_warnings = N
#   synthesis   yosys read_slang + synth, no latch, check -assert  -> synth_cells = N
# Works in $SIGNOFF_DIR, or in a temporary folder when that is unset. Exits non-zero when a tool
# fails to run or its result line can't be read: a check that can't run fails.
set -euo pipefail

rtl=rtl/lna_ctrl.sv
tb=rtl/lna_ctrl_tb.sv
[[ -f $rtl && -f $tb ]] || { echo "ctrl.sh: run from the project root ($rtl, $tb not found)" >&2; exit 2; }

if [[ -n ${SIGNOFF_DIR:-} ]]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

die() { echo "ctrl.sh: $*" >&2; exit 1; }

# 1. simulation against the bench's reference model
iverilog -g2012 -o "$work/lna_ctrl_tb.vvp" "$rtl" "$tb" >"$work/iverilog.log" 2>&1 \
  || { cat "$work/iverilog.log" >&2; die "iverilog failed"; }
vvp -n "$work/lna_ctrl_tb.vvp" >"$work/vvp.log" 2>&1 \
  || { cat "$work/vvp.log" >&2; die "vvp failed"; }
grep -v '^failures = ' "$work/vvp.log" | grep -E '^(ok|FAIL|ran) ' || true
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/vvp.log")
[[ $(grep -c '^failures = ' "$work/vvp.log") -eq 1 && -n $failures ]] \
  || die "no single 'failures = N' line in the simulation log"
grep -q '^ran 8 of 8 vectors$' "$work/vvp.log" || die "the bench did not run all 8 vectors"

# 2. lint: warnings are counted, not fatal; an error (or a crash) stops the bench
verilator --lint-only -Wall -Wno-fatal --top-module lna_ctrl "$rtl" >"$work/verilator.log" 2>&1 \
  || { cat "$work/verilator.log" >&2; die "verilator failed"; }
lint_warnings=$(grep -c '^%Warning' "$work/verilator.log" || true)
[[ $lint_warnings =~ ^[0-9]+$ ]] || die "could not count verilator warnings"
grep '^%Warning' "$work/verilator.log" >&2 || true

# 3. synthesis: generic gates; the decode must map to logic with no latch and no driver problem.
#    abc wants a short TMPDIR.
abc_tmp=$(mktemp -d /tmp/abc.XXXXXX)
TMPDIR=$abc_tmp yosys -q -l "$work/yosys.log" -p "read_slang $rtl; synth -top lna_ctrl; \
  select -assert-none t:\$dlatch t:\$_DLATCH_* t:\$dff t:\$_DFF_*; check -assert; \
  tee -q -o $work/lna_ctrl.stat.json stat -json" >/dev/null 2>&1 \
  || { rm -rf "$abc_tmp"; cat "$work/yosys.log" >&2; die "yosys failed"; }
rm -rf "$abc_tmp"
synth_cells=$(python3 -c 'import json,sys; print(int(json.load(open(sys.argv[1]))["modules"]["\\lna_ctrl"]["num_cells"]))' \
  "$work/lna_ctrl.stat.json") || die "could not read the cell count from yosys's stat"
[[ $synth_cells =~ ^[0-9]+$ ]] || die "cell count '$synth_cells' is not a number"

echo "failures = $failures"
echo "lint_warnings = $lint_warnings"
echo "synth_cells = $synth_cells"
