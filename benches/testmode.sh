#!/usr/bin/env bash
# testmode: command bench of cinlna-sg13 (architecture.md, Test mode; design review F8-F10).
# Two plain decks at the corner signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST): the AC gain
# (benches/testmode_ac.sp) and the transient through lna_ctrl's d_cosim (benches/testmode_tran.sp);
# d_cosim runs one Icarus simulation a deck, so they can't share one. Then the tester's procedure
# (python/cinlna/tester.py). The ngspice logs go to stdout, where signoff looks for errors; any
# failed step exits non-zero.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?testmode.sh runs under signoff (SIGNOFF_DIR is not set)}
[[ -f $root/build/rtl/lna_ctrl.vvp ]] || { echo "testmode.sh: build/rtl/lna_ctrl.vvp is missing (make rtl)" >&2; exit 1; }
# the d_cosim wrapper names the .vvp by $ROOT, which signoff puts in only for the decks it runs
sed "s#\$ROOT#$root#g" benches/lna_ctrl_cosim.inc >"$dir/lna_ctrl_cosim.inc"
for deck in testmode_ac testmode_tran; do
  {
    sed -n 1p "benches/$deck.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e 1d -e "s#^\.include benches/lna_ctrl_cosim\.inc#.include $dir/lna_ctrl_cosim.inc#" "benches/$deck.sp"
  } >"$dir/$deck.sp"
  (cd "$dir" && ngspice -b "$deck.sp" >"$deck.log" 2>&1) || { cat "$dir/$deck.log"; echo "testmode.sh: ngspice failed on $deck" >&2; exit 1; }
  cat "$dir/$deck.log"
done
python3 python/cinlna/tester.py testmode --dir "$dir" --table tm_tran.dat --sense falling \
  --tags 2g4,4g --freqs 2.4e9,4e9 --levels -44,-34 \
  --reads-ns 300,600,900,1200,1500,1800,2100,2400 --window-ns 20
