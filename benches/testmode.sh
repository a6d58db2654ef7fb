#!/usr/bin/env bash
# testmode: command bench of cinlna-sg13 (architecture.md, Test mode; design review F8-F10).
# Two plain decks at the corner signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST): the ac bench's
# own deck (benches/ac.sp, test mode off) for the AC gain, and the transient through lna_ctrl's
# d_cosim (benches/testmode_tran.sp); d_cosim runs one Icarus simulation a deck, so the AC
# analysis can't share the transient's deck. Then the tester's procedure
# (python/cinlna/tester.py). The ngspice logs go to stdout, where signoff looks for errors; any
# failed step exits non-zero.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?testmode.sh runs under signoff (SIGNOFF_DIR is not set)}
[[ -f $root/build/rtl/lna_ctrl.vvp ]] || { echo "testmode.sh: build/rtl/lna_ctrl.vvp is missing (make rtl)" >&2; exit 1; }
# ngspice 45's d_cosim runs Icarus in a second thread, handed over by condition variables; now and
# then both threads end up waiting on each other and ngspice sleeps for ever with no CPU time
# (seen in 2 of ~20 test-mode runs; docs/failures.md). A run whose CPU time stands still for
# 120 s is taken as hung: it is killed and run again, at most three times in all, and the log
# says so. A third hang, or any other failure, fails the bench.
cpu_ticks() { awk '{print $14 + $15}' "/proc/$1/stat" 2>/dev/null || echo -1; }
run_watched() {   # run_watched DECK: ngspice -b DECK in $dir; 0 done, 3 hung, else ngspice's exit
  local deck=$1 pid last now still=0 rc
  (cd "$dir" && exec ngspice -b "$deck.sp" >"$deck.log" 2>&1) &
  pid=$!
  last=$(cpu_ticks "$pid")
  while kill -0 "$pid" 2>/dev/null; do
    sleep 10
    now=$(cpu_ticks "$pid")
    if [[ $now == "$last" ]]; then still=$((still + 10)); else still=0; last=$now; fi
    if (( still >= 120 )); then
      kill "$pid" 2>/dev/null; wait "$pid" 2>/dev/null || true
      return 3
    fi
  done
  wait "$pid" && rc=0 || rc=$?
  return "$rc"
}

# The d_cosim wrapper names the .vvp by $ROOT, which signoff puts in only for the decks it runs.
# ngspice lower-cases the .model line, path included, so the .vvp is copied into the run folder
# (where ngspice runs) and named there by a relative, lower-case name.
cp "$root/build/rtl/lna_ctrl.vvp" "$dir/lna_ctrl.vvp"
sed 's#\$ROOT/build/rtl/lna_ctrl\.vvp#lna_ctrl.vvp#g' benches/lna_ctrl_cosim.inc >"$dir/lna_ctrl_cosim.inc"
grep -q 'sim_args=\["lna_ctrl.vvp"\]' "$dir/lna_ctrl_cosim.inc" || { echo "testmode.sh: the d_cosim path in benches/lna_ctrl_cosim.inc was not set" >&2; exit 1; }
for deck in ac testmode_tran; do
  {
    sed -n 1p "benches/$deck.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e 1d -e "s#^\.include benches/lna_ctrl_cosim\.inc#.include $dir/lna_ctrl_cosim.inc#" "benches/$deck.sp"
  } >"$dir/$deck.sp"
  for attempt in 1 2 3; do
    rc=0; run_watched "$deck" || rc=$?
    (( rc == 3 )) || break
    echo "testmode.sh: ngspice hung on $deck (no CPU time for 120 s, d_cosim), attempt $attempt of 3; killed"
  done
  if (( rc != 0 )); then
    cat "$dir/$deck.log"
    (( rc == 3 )) && echo "testmode.sh: ngspice hung on $deck three times" >&2
    echo "testmode.sh: ngspice failed on $deck (exit $rc)" >&2
    exit 1
  fi
  cat "$dir/$deck.log"
done
python3 python/cinlna/tester.py testmode --dir "$dir" --table tm_tran.dat --ac-table ac.dat --sense falling \
  --tags 2g4,4g --freqs 2.4e9,4e9 --levels -44,-34 \
  --reads-ns 300,600,900,1200,1500,1800,2100,2400 --window-ns 20
