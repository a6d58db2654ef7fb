#!/usr/bin/env bash
# model: command bench of cinlna-sg13 (the architecture, Model; design review F7, G1, G3).
# At the corner signoff gives, on its netlists ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: lna_cg and lna_nc
# extracted), in $SIGNOFF_DIR:
#   1. the transistors, whole LNA (benches/model_lna.sp): the operating point (bias lines, port DC)
#      and the pad-to-mixer gain, 1-8 GHz: the judged curve, never a fit input;
#   2. the block benches at that operating point (benches/model_blocks.sp: lna_cg, lna_nc,
#      lna_bias, lna_det, the mixer load; benches/model_noise.sp: input-referred noise at 50 and
#      200 ohm), and the transistors' level sweep at 4 GHz (benches/model_sweep.sp), run at once;
#   3. python/cinlna/fit.py: the stages from their block tables, the cubic from the sweep's
#      compression; openvaf compiles model/lna_model.va into the run folder;
#   4. the model in the LNA's surroundings (benches/model_va.sp): AC, .noise and the same sweep;
#   5. fit.py compare: gain_err_4g_db, p1db_dbm, p1db_tr_dbm, p1db_diff_db, the NFs at 4 GHz, and
#      the tables model_ac.dat, model_sweep.dat, tr_sweep.dat, model_nf.dat for the datasheet.
# Exits non-zero on any failed simulation, a refused table, a fit above its bound, g3 <= 0 or a
# sweep with no 1 dB point. ngspice logs go to the run folder, and to stdout when a run fails.
# Time at one corner (tt, core extracted, duplicate fingers merged): most of it the transistors'
# sweep, 122 ns of transient at 10 ps (trapezoidal), 54 CPU-s by hand on one thread.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?model.sh runs under signoff (SIGNOFF_DIR is not set)}
fit="python3 $root/python/cinlna/fit.py"

# The corner's netlist with the extraction's duplicate fingers merged into one instance with m = N
# (python/cinlna/merge.py; design review T1): the same figures at a fraction of the cost; a
# mismatch sample's netlist is left as it is.
python3 "$root/python/cinlna/merge.py" "$SIGNOFF_NETLIST" "$dir/cells_merged.spice" --header "$SIGNOFF_HEADER"
write_deck() {   # write_deck NAME: benches/NAME.sp with the corner's header and netlists, into $dir
  local name=$1
  {
    sed -n 1p "benches/$name.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $dir/cells_merged.spice"
    sed -e 1d -e "s#^\.include staircase\.inc\$#.include $dir/staircase.inc#" \
        -e "s#^\.include lna_card\.spice\$#.include $dir/lna_card.spice#" "benches/$name.sp"
  } >"$dir/$name.sp"
}
run_deck() {     # run_deck NAME: ngspice -b in $dir; its log to stdout if it fails
  local name=$1
  if ! (cd "$dir" && ngspice -b "$name.sp" >"$name.log" 2>&1) \
     || grep -qiE '^error|error:|fatal' "$dir/$name.log"; then
    cat "$dir/$name.log"
    echo "model.sh: ngspice failed on $name" >&2
    return 1
  fi
}

# 1. the whole LNA's operating point and gain
write_deck model_lna
run_deck model_lna
params=$(awk '/^op_v[a-z]+ = / { sub(/^op_/, "", $1); printf "%s=%s ", $1, $3; n++ }
              END { if (n != 10) exit 1 }' "$dir/model_lna.log") \
  || { echo "model.sh: the operating point's ten op_ lines are not all in model_lna.log" >&2; exit 1; }

# 2. block benches, noise, and the transistors' sweep (one process at a time)
$fit staircase "$dir/staircase.inc"
for deck in model_blocks model_noise model_sweep; do write_deck $deck; done
sed -i "s/^\.param vrf=.*/.param $params/" "$dir/model_blocks.sp"
grep -q "^\.param vrf=[-0-9.e+]* vd=" "$dir/model_blocks.sp" \
  || { echo "model.sh: the block benches' bias line was not set" >&2; exit 1; }
run_deck model_sweep
run_deck model_blocks
run_deck model_noise

# 3. the fit
cd "$dir"
$fit stages --cg model_cg.dat --nc model_nc.dat --bias model_bias.dat --load model_load.dat \
  --noise50 model_noise_50.dat --noise200 model_noise_200.dat --ysh model_ysh.dat --out model_fit.json
$fit sweep model_tr_sweep.dat --out tr_sweep.dat --what "transistors (whole LNA, core extracted)"
$fit cubic --fit model_fit.json --sweep tr_sweep.dat --card lna_card.spice
openvaf "$root/model/lna_model.va" -o lna_model.osdi >openvaf.log 2>&1 \
  || { cat openvaf.log; echo "model.sh: openvaf failed on model/lna_model.va" >&2; exit 1; }
cd "$root"

# 4. the model
write_deck model_va
run_deck model_va

# 5. the figures
cd "$dir"
$fit sweep model_va_sweep.dat --out model_sweep.dat --what "model (Verilog-A, fitted at this corner)"
$fit compare --fit model_fit.json --model-ac model_va_ac.dat --tr-ac model_lna_ac.dat \
  --model-sweep model_sweep.dat --tr-sweep tr_sweep.dat --out model_ac.dat \
  --model-noise model_va_noise.dat --tr-noise model_lna_noise.dat --nf-out model_nf.dat
