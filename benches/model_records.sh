#!/usr/bin/env bash
# model records: the behavioural model beside the transistors for the datasheet, in runs too long
# for CI at every corner (make model-records; not part of `make test`). At tt, from the model
# bench's run of `signoff sim signoff/cinlna.toml model --corner tt --samples 0` (its netlists, its
# fitted parameters and its compiled model), into build/model_records/:
#   - IIP3 from two tones at 4.0 and 4.1 GHz, -35 and -30 dBm each (benches/model_iip3.sp, the
#     transistors; benches/model_va_iip3.sp, the model);
#   - a fine P1dB sweep, 0.25 dB apart from -16 to -10 dBm (fit.py FINE_LEVELS_DBM), the
#     transistors (benches/model_sweep.sp) and the model (benches/model_va.sp) on that staircase;
#   - NF against frequency, model beside transistors (the bench's model_nf.dat), and the bench's
#     other tables (model_ac.dat, tr_sweep.dat, model_sweep.dat).
# Figures go to build/model_records/figures.txt as `name = value`. Any failed step exits non-zero.
set -euo pipefail
root=$(pwd)
run=build/signoff/cinlna.sim.model/spec/model/tt
init=build/signoff/cinlna.sim.model/spice/.spiceinit
out=build/model_records
fit="python3 $root/python/cinlna/fit.py"
for f in header.spice cells.spice lna_card.spice lna_model.osdi model_nf.dat model_ac.dat \
         tr_sweep.dat model_sweep.dat; do
  [[ -s $run/$f ]] || { echo "model_records.sh: $run/$f is missing (run the model bench at tt first)" >&2; exit 1; }
done
[[ -s $init ]] || { echo "model_records.sh: $init is missing" >&2; exit 1; }
rm -rf "$out" && mkdir -p "$out"
cp "$run"/{header.spice,cells.spice,lna_card.spice,lna_model.osdi,model_nf.dat,model_ac.dat,tr_sweep.dat,model_sweep.dat} "$out/"
cp "$init" "$out/.spiceinit"
$fit staircase --fine "$out/staircase.inc"
end_ns=$(python3 -c "import sys; sys.path.insert(0, 'python'); from cinlna import fit; print(f'{fit.level_ends(fit.FINE_LEVELS_DBM)[-1] * 1e9:g}')")
write_deck() {   # write_deck SOURCE NAME [sed expressions...]
  local src=$1 name=$2; shift 2
  { sed -n 1p "benches/$src.sp"; echo ".include header.spice"; echo ".include cells.spice"
    sed -e 1d "$@" "benches/$src.sp"; } >"$out/$name.sp"
}
write_deck model_sweep fine_tr -e "s/^tran 5p 122n 0 5p\$/tran 5p ${end_ns}n 0 5p/" -e 's/model_tr_sweep\.dat/fine_tr.dat/'
write_deck model_va fine_va -e "s/^tran 5p 122n 0 5p\$/tran 5p ${end_ns}n 0 5p/" -e 's/model_va_sweep\.dat/fine_va.dat/'
write_deck model_iip3 iip3_tr
write_deck model_va_iip3 iip3_va
for d in fine_tr fine_va; do grep -q "^tran 5p ${end_ns}n " "$out/$d.sp" || { echo "model_records.sh: $d's stop not set" >&2; exit 1; }; done
run_deck() { (cd "$out" && ngspice -b "$1.sp" >"$1.log" 2>&1) && ! grep -qiE '^error|error:|fatal' "$out/$1.log" \
  || { cat "$out/$1.log"; echo "model_records.sh: ngspice failed on $1" >&2; return 1; }; }
run_deck fine_tr & p1=$!
ok=0
run_deck iip3_tr || ok=1
run_deck fine_va || ok=1
run_deck iip3_va || ok=1
wait "$p1" || ok=1
(( ok == 0 )) || exit 1
cd "$out"
{
  $fit sweep fine_tr.dat --fine --prefix tr_ --out fine_tr_sweep.dat --what "transistors, fine sweep"
  $fit sweep fine_va.dat --fine --prefix model_ --out fine_model_sweep.dat --what "model, fine sweep"
  $fit iip3 --prefix tr_ iip3_tr_-35 iip3_tr_-30
  $fit iip3 --prefix model_ iip3_va_-35 iip3_va_-30
  awk '!/^#/ { f = $1 / 1e9; if (f == 2.4 || f == 4 || f == 5) printf "nf_%sg_model_db = %s\nnf_%sg_tr_db = %s\n", f, $2, f, $3 }' model_nf.dat
} | tee figures.txt
grep -c '^nf_' figures.txt | grep -qx 6 || { echo "model_records.sh: model_nf.dat lacks 2.4, 4 or 5 GHz" >&2; exit 1; }
