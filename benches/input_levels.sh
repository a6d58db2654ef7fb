#!/usr/bin/env bash
# input_levels: the logic input levels of lna_ctrl's pins rst_n, csb, sck and sdi (datasheet,
# Integrator's conditions), from the DC transfer of the kit's cells that the flow's netlist puts
# on them (benches/input_levels.sp), in their transistors, one cell at a time, at the MOS corners
# tt, ss, ff, sf and fs, supplies 1.08, 1.2 and 1.32 V and temperatures -40, 27 and 85 C.
# Run by hand, outside CI: bash benches/input_levels.sh [OUTDIR] (default build/input_levels).
# Writes OUTDIR/levels.csv (one line a run) and prints, for each pin's cell and over every run,
# the lowest input read as 1 must exceed and the highest read as 0 (as fractions of vdd). A cell
# that the netlist no longer puts on a pin, a failed run or a missing figure exits non-zero.
set -euo pipefail
out=${1:-build/input_levels}
mkdir -p "$out"
kit=$PDK_ROOT/ihp-sg13g2
lib=$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
netlist=flow/lna_ctrl.gl.v
# The cell on each pin, read from the netlist: every instance that has the pin on one of its ports.
python3 - "$netlist" >"$out/pins.txt" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
pins = ["rst_n", "csb", "sck", "sdi"]
found = {p: set() for p in pins}
for cell, body in re.findall(r"(sg13g2_\w+)\s+\S+\s*\((.*?)\);", text, re.S):
    for port, net in re.findall(r"\.(\w+)\(\s*([^)]*?)\s*\)", body):
        if net in found:
            found[net].add(f"{cell}.{port}")
for p in pins:
    if not found[p]:
        sys.exit(f"input_levels.sh: no cell on {p} in {sys.argv[1]}")
    print(p, " ".join(sorted(found[p])))
PY
cat "$out/pins.txt"
# The deck knows non-inverting cells with input A: refuse any other.
cells=$(awk '{for (i = 2; i <= NF; i++) print $i}' "$out/pins.txt" | sort -u)
for c in $cells; do
  [[ $c =~ ^sg13g2_buf_[0-9]+\.A$ ]] || { echo "input_levels.sh: $c is not a buffer's input A; the deck reads non-inverting cells only" >&2; exit 1; }
done
{
  echo "set ng_nomodcheck"
  for f in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $kit/libs.tech/ngspice/osdi/$f.osdi"; done
} >"$out/.spiceinit"
echo "cell,corner,vdd,temp,vil_10_mv,vih_10_mv,vil_ug_mv,vih_ug_mv,vm_mv" >"$out/levels.csv"
for c in $cells; do
  cell=${c%.A}
  for corner in tt ss ff sf fs; do
    for vdd in 1.08 1.2 1.32; do
      for temp in -40 27 85; do
        run=$out/${cell}_${corner}_${vdd}_${temp}
        {
          sed -n 1p benches/input_levels.sp
          echo ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_$corner"
          echo ".temp $temp"
          echo ".param vdd=$vdd"
          echo ".include $lib"
          printf '.subckt dut x a vdd vss\nxc x a vdd vss %s\n.ends dut\n' "$cell"
          sed 1d benches/input_levels.sp
        } >"$run.sp"
        (cd "$out" && SPICE_USERINIT_DIR=. ngspice -b "$(basename "$run").sp" >"$(basename "$run").log" 2>&1) \
          || { cat "$run.log"; echo "input_levels.sh: ngspice failed on $run.sp" >&2; exit 1; }
        line=$cell,$corner,$vdd,$temp
        for f in vil_10_mv vih_10_mv vil_ug_mv vih_ug_mv vm_mv; do
          v=$(sed -n "s/^$f = \([-+0-9.e]*\)$/\1/p" "$run.log")
          [[ -n $v ]] || { echo "input_levels.sh: $run.log has no $f" >&2; exit 1; }
          line=$line,$v
        done
        echo "$line" >>"$out/levels.csv"
      done
    done
  done
done
python3 - "$out/levels.csv" "$out/pins.txt" <<'PY'
import csv, sys
rows = list(csv.DictReader(open(sys.argv[1])))
pins = [l.split() for l in open(sys.argv[2])]
print(f"{len(rows)} runs (cells x corners tt ss ff sf fs x vdd 1.08 1.2 1.32 V x -40 27 85 C)")
def ext(cell):
    sel = [r for r in rows if r["cell"] == cell]
    lo = min(sel, key=lambda r: min(float(r["vil_10_mv"]), float(r["vil_ug_mv"])) / 1e3 / float(r["vdd"]))
    hi = max(sel, key=lambda r: max(float(r["vih_10_mv"]), float(r["vih_ug_mv"])) / 1e3 / float(r["vdd"]))
    vil = min(float(lo["vil_10_mv"]), float(lo["vil_ug_mv"])) / 1e3 / float(lo["vdd"])
    vih = max(float(hi["vih_10_mv"]), float(hi["vih_ug_mv"])) / 1e3 / float(hi["vdd"])
    vm = [float(r["vm_mv"]) / 1e3 / float(r["vdd"]) for r in sel]
    return vil, lo, vih, hi, min(vm), max(vm)
for cell in sorted({r["cell"] for r in rows}):
    vil, lo, vih, hi, vm_lo, vm_hi = ext(cell)
    on = [p[0] for p in pins if any(c.startswith(cell + ".") for c in p[1:])]
    print(f"{cell} ({', '.join(on)}): read as 0 up to {vil:.3f} vdd at least "
          f"({lo['corner']}, {lo['vdd']} V, {lo['temp']} C); read as 1 from {vih:.3f} vdd at most "
          f"({hi['corner']}, {hi['vdd']} V, {hi['temp']} C); switching point {vm_lo:.3f}-{vm_hi:.3f} vdd")
    print(f"{cell}_vil_frac = {vil:.4f}")
    print(f"{cell}_vih_frac = {vih:.4f}")
PY
