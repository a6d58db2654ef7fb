#!/usr/bin/env bash
# run_merged.sh DECK FIGURE...: a command bench of cinlna-sg13 made of one plain deck,
# benches/DECK.sp, run through the shared merge script (benches/merged.sh: the corner's netlist with
# the extraction's duplicate fingers merged, design review T1, V4). The deck's log goes to stdout,
# where signoff reads the figures and looks for errors; a failed simulation, an error in the log or
# a FIGURE not printed exactly once as a number exits non-zero. Used by the pdcur, wakeup and lpstep
# benches (signoff/cinlna.toml).
set -euo pipefail
deck=${1:?usage: run_merged.sh DECK FIGURE...}
shift
[[ -f benches/$deck.sp ]] || { echo "run_merged.sh: benches/$deck.sp not found" >&2; exit 1; }
source benches/merged.sh
merge_netlist
write_deck "$deck" "$deck"
run_deck "$deck" || exit 1
if grep -qiE '^error|error:|fatal|aborted|timestep too small' "$dir/$deck.log"; then
  echo "run_merged.sh: ngspice reported an error in $deck.log" >&2
  exit 1
fi
for f in "$@"; do
  n=$(grep -cE "^$f = [-+0-9.eE]+\$" "$dir/$deck.log" || true)
  (( n == 1 )) || { echo "run_merged.sh: $f printed $n times in $deck.log, not once" >&2; exit 1; }
done
