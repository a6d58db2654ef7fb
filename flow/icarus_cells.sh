#!/usr/bin/env bash
# icarus_cells.sh OUT: the kit's standard-cell Verilog models as Icarus 13 compiles them.
# Icarus stops at the models' `ifnone` state-dependent paths with an edge ("sorry"); their specify
# delays are all zero and Icarus ignores specify blocks without -gspecify, so OUT is a copy without
# those two-line statements (68 of them; the count is checked). Used by benches/ctrl.sh and by
# `make rtl` (the gate-level .vvp that the test-mode bench runs through d_cosim).
set -euo pipefail
out=${1:?usage: icarus_cells.sh OUT}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
[[ -f $cells/sg13g2_stdcell.v && -f $cells/sg13g2_udp.v ]] || { echo "icarus_cells.sh: the kit's cell models are missing under $cells" >&2; exit 1; }
awk '/^[ \t]*ifnone[ \t]*$/ { getline; dropped++; next } { print } END { print dropped > "/dev/stderr" }' \
  "$cells/sg13g2_stdcell.v" >"$out.tmp" 2>"$out.count"
n=$(cat "$out.count"); rm -f "$out.count"
[[ $n == 68 ]] || { rm -f "$out.tmp"; echo "icarus_cells.sh: expected 68 ifnone paths in the cell models, found $n" >&2; exit 1; }
mv "$out.tmp" "$out"
