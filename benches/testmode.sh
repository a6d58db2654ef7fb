#!/usr/bin/env bash
# testmode: command bench of cinlna-sg13 (architecture.md, Test mode; design review F8-F10).
# Plain decks at the corner signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST): the ac bench's
# own deck (benches/ac.sp, test mode off) for the AC gain, and the transient through lna_ctrl's
# d_cosim (benches/testmode_tran.sp); d_cosim runs one Icarus simulation a deck, so the AC
# analysis can't share the transient's deck; and benches/mdvov.sp, Md's overdrive at the corner,
# against which det_out's gate amplitude at P2 is printed as dout_drive (design review F10). Then
# the tester's procedure (python/cinlna/tester.py). The ngspice logs go to stdout, where signoff
# looks for errors; any failed step exits non-zero.
# With TESTMODE_LOGIC=gl in the environment the transient's logic is instead the flow's netlist
# in the kit's standard-cell transistors (flow/gl2spice.py on flow/lna_ctrl.gl.v), written
# through the same frames with no bridge between it and lna_mux (its cost against d_cosim's:
# docs/failures.md, 53); the sign-off run keeps d_cosim.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?testmode.sh runs under signoff (SIGNOFF_DIR is not set)}
logic=${TESTMODE_LOGIC:-cosim}
[[ $logic == cosim || $logic == gl ]] || { echo "testmode.sh: TESTMODE_LOGIC is cosim or gl, not $logic" >&2; exit 1; }
[[ -f $root/build/rtl/lna_ctrl_gl.vvp ]] || { echo "testmode.sh: build/rtl/lna_ctrl_gl.vvp is missing (make rtl)" >&2; exit 1; }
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
cp "$root/build/rtl/lna_ctrl_gl.vvp" "$dir/lna_ctrl.vvp"
sed 's#\$ROOT/build/rtl/lna_ctrl_gl\.vvp#lna_ctrl.vvp#g' benches/lna_ctrl_cosim.inc >"$dir/lna_ctrl_cosim.inc"
grep -q 'sim_args=\["lna_ctrl.vvp"\]' "$dir/lna_ctrl_cosim.inc" || { echo "testmode.sh: the d_cosim path in benches/lna_ctrl_cosim.inc was not set" >&2; exit 1; }
# The gate-level logic: the flow's netlist as the subcircuit lna_ctrl_gl, with the kit's cells.
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
if [[ $logic == gl ]]; then
  python3 flow/gl2spice.py flow/lna_ctrl.gl.v "$cells/spice/sg13g2_stdcell.spice" \
    "$cells/verilog/sg13g2_stdcell.v" >"$dir/lna_ctrl_gl.spice"
  logic_inc=".include $cells/spice/sg13g2_stdcell.spice\n.include $dir/lna_ctrl_gl.spice"
  logic_cell=lna_ctrl_gl
else
  logic_inc=".include $dir/lna_ctrl_cosim.inc"
  logic_cell=lna_ctrl_cosim
fi
# Every deck takes the corner's netlist with the extraction's duplicate fingers merged into one
# instance with m = N (python/cinlna/merge.py; design review T1): the same figures at about a
# ninth of the transient's cost. merge.py leaves a mismatch sample's netlist as it is.
python3 python/cinlna/merge.py "$SIGNOFF_NETLIST" "$dir/cells_merged.spice" --header "$SIGNOFF_HEADER"
# Decks: the ac bench's (test mode off), Md's overdrive, then the test-mode transient once a tone,
# one ngspice process at a time (signoff gives a bench one core).
write_deck() {   # write_deck SOURCE NAME [sed expressions...]
  local src=$1 name=$2; shift 2
  {
    sed -n 1p "benches/$src.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $dir/cells_merged.spice"
    sed -e 1d -e "s#^\.include benches/lna_ctrl_cosim\.inc#$logic_inc#" \
      -e "s#^\(xctl .*\) lna_ctrl_cosim\$#\1 $logic_cell#" "$@" "benches/$src.sp"
  } >"$dir/$name.sp"
}
run_deck() {     # run_deck NAME: up to three attempts against a d_cosim hang; 0 done, else failed
  local deck=$1 attempt rc
  for attempt in 1 2 3; do
    rc=0; run_watched "$deck" || rc=$?
    (( rc == 3 )) || break
    echo "testmode.sh: ngspice hung on $deck (no CPU time for 120 s, d_cosim), attempt $attempt of 3; killed"
  done
  if (( rc != 0 )); then
    cat "$dir/$deck.log"
    (( rc == 3 )) && echo "testmode.sh: ngspice hung on $deck three times" >&2
    echo "testmode.sh: ngspice failed on $deck (exit $rc)" >&2
    return 1
  fi
  sed 's/^\(dout_gate_peak\)_mv/\1_'"${deck#tm_}"'_mv/' "$dir/$deck.log"
}
write_deck ac ac
run_deck ac || exit 1
# Md's overdrive at the corner (benches/mdvov.sp), F10's bound on det_out's gate amplitude
write_deck mdvov mdvov
run_deck mdvov || exit 1
write_deck testmode_tran tm_2g4 -e 's/tm_tran\.dat/tm_2g4.dat/'
write_deck testmode_tran tm_4g -e 's/^\.param ftone=2\.4e9$/.param ftone=4e9/' \
  -e 's/^tran 12\.5p 1\.43u 0 12\.5p$/tran 6.25p 1.43u 0 6.25p/' -e 's/tm_tran\.dat/tm_4g.dat/'
grep -q '^\.param ftone=4e9$' "$dir/tm_4g.sp" && grep -q '^tran 6\.25p ' "$dir/tm_4g.sp" \
  || { echo "testmode.sh: the 4 GHz deck was not set from testmode_tran.sp" >&2; exit 1; }
run_deck tm_2g4 || exit 1
run_deck tm_4g || exit 1
# One table on one time axis for the tester: the 2.4 GHz run up to 1.405 us, then the 4 GHz run
# moved by 1.2 us from its own 205 ns on (its readings at 1.68-2.58 us, as a tester taking the
# tones in turn sees them). The joint lies 25 ns clear of the windows on either side: a joint
# at a window's end put the 4 GHz run's first point into the last 2.4 GHz window.
awk 'FNR == 1 { if (NR == 1) print; next }
     NR == FNR { if ($1 < 1.405e-6) print; next }
     $1 >= 2.05e-7 { printf "%.12e %s\n", $1 + 1.2e-6, $2 }' "$dir/tm_2g4.dat" "$dir/tm_4g.dat" >"$dir/tm_tran.dat"
python3 python/cinlna/tester.py testmode --dir "$dir" --table tm_tran.dat --ac-table ac.dat --sense falling \
  --tags 2g4,4g --freqs 2.4e9,4e9 --levels -45,-35 \
  --reads-ns 480,780,1080,1380,1680,1980,2280,2580 --window-ns 20
# F10: det_out's gate amplitude at P2, the larger of the two tones', over Md's overdrive
awk '/^md_vov_mv = / { v = $3 } /^dout_gate_peak_mv = / { if ($3 + 0 > p) p = $3 + 0 }
     END { if (v <= 0 || p <= 0) exit 1; printf "dout_drive = %.4f\n", p / v }' \
  "$dir/mdvov.log" "$dir/tm_2g4.log" "$dir/tm_4g.log" \
  || { echo "testmode.sh: md_vov_mv or dout_gate_peak_mv missing from the logs" >&2; exit 1; }
