#!/usr/bin/env bash
# ctrl_spice: lna_ctrl's flow netlist (flow/lna_ctrl.gl.v) in the kit's standard-cell transistors,
# written through its serial port by benches/ctrl_spice.sp, at the corner signoff gives
# ($SIGNOFF_HEADER). flow/gl2spice.py writes the subcircuit lna_ctrl_gl; the deck reads lp, det_en
# and s0..s3 42 times and prints spice_failures; this script adds the deck's size and its CPU time.
# Any failed step exits non-zero.
set -euo pipefail
dir=${SIGNOFF_DIR:?ctrl_spice.sh runs under signoff (SIGNOFF_DIR is not set)}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
python3 flow/gl2spice.py flow/lna_ctrl.gl.v "$cells/spice/sg13g2_stdcell.spice" \
  "$cells/verilog/sg13g2_stdcell.v" >"$dir/lna_ctrl_gl.spice"
{
  sed -n 1p benches/ctrl_spice.sp
  echo ".include $SIGNOFF_HEADER"
  echo ".include $cells/spice/sg13g2_stdcell.spice"
  echo ".include $dir/lna_ctrl_gl.spice"
  sed 1d benches/ctrl_spice.sp
} >"$dir/ctrl_spice.sp"
# Transistors that the deck simulates: each cell instance's devices in the kit's subcircuit.
mos=$(python3 - "$dir/lna_ctrl_gl.spice" "$cells/spice/sg13g2_stdcell.spice" <<'PY'
import sys
count, cur = {}, None
for line in open(sys.argv[2]):
    w = line.split()
    if not w: continue
    if w[0].lower() == ".subckt": cur = w[1]; count[cur] = 0
    elif w[0].lower() == ".ends": cur = None
    elif cur and w[0][0] in "Xx" and w[-1].startswith("m=") and "sg13_lv_" in line: count[cur] += 1
print(sum(count[l.split()[-1]] for l in open(sys.argv[1]) if l.startswith("x")))
PY
)
[[ $mos =~ ^[0-9]+$ ]] && (( mos > 0 )) || { echo "ctrl_spice.sh: could not count the netlist's transistors" >&2; exit 1; }
TIMEFORMAT=%U
{ time (cd "$dir" && ngspice -b ctrl_spice.sp >ctrl_spice.log 2>&1); } 2>"$dir/cpu.txt" \
  || { cat "$dir/ctrl_spice.log"; echo "ctrl_spice.sh: ngspice failed" >&2; exit 1; }
cat "$dir/ctrl_spice.log"
grep -q '^spice_failures = ' "$dir/ctrl_spice.log" || { echo "ctrl_spice.sh: the deck printed no spice_failures" >&2; exit 1; }
echo "spice_cells = $(grep -c '^x' "$dir/lna_ctrl_gl.spice")"
echo "spice_mos = $mos"
echo "spice_cpu_s = $(tr -d ' \n' <"$dir/cpu.txt")"
