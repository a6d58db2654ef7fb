#!/usr/bin/env bash
# crossings: the corner crossings of cinlna-sg13 (specification: before the corners count as
# closed), run once outside CI. Each block's shortest benches (ac, noise, stab, powerup, and the
# long testmode) at the twelve crossings (eleven defined in signoff/crossings.toml, ss_bcs_hot
# a project corner of signoff/cinlna.toml since these runs), then docs/corners.md from their
# tables (python/cinlna/corners.py). Usage: bash benches/crossings.sh [CORES] [BENCH ...]
#   CORES: cores for signoff sim (default 3); BENCH: the benches to rerun (default all five; the
#   table is written from every bench's last run found under build/signoff/crossings.*).
set -euo pipefail
cores=${1:-3}
shift || true
benches=("$@")
(( ${#benches[@]} )) || benches=(ac noise stab powerup testmode)
corners=sf_cold_lo,sf_cold_hi,sf_hot_lo,sf_hot_hi,fs_cold_lo,fs_cold_hi,fs_hot_lo,fs_hot_hi,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
make netlist rtl
for b in "${benches[@]}"; do
  # a bench whose rows miss at a crossing exits non-zero; the table says which, so go on
  # the commit the bench runs at (+changes when tracked files differ), kept beside its run for the table
  c=$(git rev-parse --short HEAD); git diff --quiet HEAD -- || c="$c+changes"
  signoff sim signoff/crossings.toml "$b" --corner "$corners" --samples 0 -j "$cores" \
    --out "build/signoff/crossings.$b" >"build/crossings.$b.log" 2>&1 || true
  echo "$c" >"build/signoff/crossings.$b/commit.txt"
  # which netlists the run simulated: the drawn leaves' extraction once cinlna.toml lists a layout
  if grep -q '^layout = "build/layout/' signoff/cinlna.toml; then
    echo "lna_cg and lna_nc extracted" >"build/signoff/crossings.$b/netlist.txt"
  else
    echo "schematic netlists" >"build/signoff/crossings.$b/netlist.txt"
  fi
  tail -n 4 "build/crossings.$b.log"
done
python3 python/cinlna/corners.py --config signoff/crossings.toml --corners "$corners" \
  --runs 'build/signoff/crossings.*' --out docs/corners.md
