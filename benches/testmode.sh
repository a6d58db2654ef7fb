#!/usr/bin/env bash
# testmode: command bench of cinlna-sg13 (the architecture, Test mode; design review F8-F10, T2-T4).
# Plain decks at the corner signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, merged): the ac
# bench's own deck (benches/ac.sp, test mode off) for the AC gain; benches/mdvov.sp, Md's overdrive
# at the corner with Md's line copied from the netlist, against which det_out's gate amplitude at P2
# is printed as dout_drive (design review F10, V5); the datasheet's test procedure through lna_ctrl's
# d_cosim (benches/testmode_tran.sp: one det_en edge, both tones in turn; d_cosim runs one Icarus
# simulation a deck, so the AC analysis can't share it); then the hold over the tester's timeline
# (benches/hold.sp, three short runs) and the tester's procedure (python/cinlna/tester.py) on the
# readings with each one's drift added. The ngspice logs go to stdout, where signoff looks for
# errors; any failed step exits non-zero.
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
# Decks: the ac bench's (test mode off), Md's overdrive, the test-mode transient (the datasheet's
# procedure, both tones in turn), then the hold over the tester's timeline, one ngspice process at
# a time (signoff gives a bench one core).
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
  cat "$dir/$deck.log"
}
write_deck ac ac
run_deck ac || exit 1
# Md's overdrive at the corner (benches/mdvov.sp), F10's bound on det_out's gate amplitude; Md's
# device line is lna_det's own, copied from the corner's netlist.
md=$(awk 'tolower($1) == ".subckt" && $2 == "lna_det" { f = 1; next }
          f && tolower($1) == ".ends" { exit }
          f && tolower($1) == "xmd" { $1 = $2 = $3 = $4 = $5 = ""; sub(/^ +/, ""); print; exit }' "$dir/cells_merged.spice")
[[ $md == sg13_* ]] || { echo "testmode.sh: lna_det's Md not found in $dir/cells_merged.spice" >&2; exit 1; }
write_deck mdvov mdvov -e "s#MD_FROM_NETLIST#$md#"
! grep -q MD_FROM_NETLIST "$dir/mdvov.sp" || { echo "testmode.sh: Md's line was not written into mdvov.sp" >&2; exit 1; }
run_deck mdvov || exit 1
# The datasheet's procedure on one time axis, both tones (benches/testmode_tran.sp), then the
# tester's arithmetic on its eight readings, written as the tester logs them (tester_readings.csv).
write_deck testmode_tran tm_tran
run_deck tm_tran || exit 1
# The tester's arithmetic on the eight readings (python/cinlna/datasheet.py reads the read times
# and the window from this line); run twice: on the transient alone, then with the hold's drift.
tester() {
  python3 python/cinlna/tester.py testmode --dir "$dir" --table tm_tran.dat --ac-table ac.dat --sense falling \
    --tags 2g4,4g --freqs 2.4e9,4e9 --reads-ns 1485,1785,2085,2385,2685,2985,3285,3585 --window-ns 20 "$@"
}
tester >"$dir/tester_transient.txt" || { cat "$dir/tester_transient.txt"; exit 1; }
# The hold over the tester's whole timeline (benches/hold.sp, design review T2): lna_det with x, h
# and hr as ports (lna_det_x), a CAL run for the reading's change per ampere drawn from x, then the
# eight 1 ms windows with the tone's rectified current drawn from each x, once with the held nodes
# free and once pinned at their 19 us values; each reading's drift (free less pinned) is added to
# the transient's readings, so err_2g4_db and err_4g_db are the errors on the tester's timeline and
# drift_2g4_db, drift_4g_db the drift's share of them.
awk 'tolower($1) == ".subckt" && $2 == "lna_det" { f = 1; $2 = "lna_det_x"; print $0 " x h hr"; next }
     f { print } f && tolower($1) == ".ends" { exit }' "$dir/cells_merged.spice" >"$dir/lna_det_x.spice"
grep -qi '^\.ends' "$dir/lna_det_x.spice" || { echo "testmode.sh: lna_det not found for lna_det_x" >&2; exit 1; }
write_hold() {   # write_hold NAME RUN IIN IOUT TPIN TPIN1 PINS: marks on the deck's lines, not its comments
  write_deck hold "$1" -e "s#^\.include spice/lna_wires\.spice#.include spice/lna_wires.spice\n.include $dir/lna_det_x.spice#" \
    -e "/^\*/!s#HOLD_RUN#$2#" -e "/^\*/!s#HOLD_IIN#$3#" -e "/^\*/!s#HOLD_IOUT#$4#" \
    -e "/^\*/!s#HOLD_TPIN1#$6#" -e "/^\*/!s#HOLD_TPIN#$5#" -e "/^\*/!s#HOLD_PINS#$7#"
  ! grep -v '^\*' "$dir/$1.sp" | grep -q 'HOLD_' || { echo "testmode.sh: $1.sp still holds a HOLD_ mark" >&2; exit 1; }
}
open_pins="p_hin=0 p_hrin=0 p_hout=0 p_hrout=0"
write_hold hold_cal 1 "pwl(0 0 2u 0 2.001u 20n)" "pwl(0 0 2u 0 2.001u 20n)" 1 1.000001 "$open_pins"
run_deck hold_cal || exit 1
steps=$(python3 python/cinlna/hold.py steps "$dir/tester_readings.csv" "$dir/hold_cal.log") || exit 1
iin=$(sed -n 's/^HOLD_IIN //p' <<<"$steps"); iout=$(sed -n 's/^HOLD_IOUT //p' <<<"$steps")
[[ -n $iin && -n $iout ]] || { echo "testmode.sh: hold.py steps gave no currents" >&2; exit 1; }
write_hold hold_free 0 "$iin" "$iout" 1 1.000001 "$open_pins"
run_deck hold_free || exit 1
pins=$(python3 python/cinlna/hold.py pins "$dir/hold_free.log") || exit 1
write_hold hold_pinned 0 "$iin" "$iout" 19e-6 19.001e-6 "$pins"
run_deck hold_pinned || exit 1
python3 python/cinlna/hold.py drift "$dir/tester_readings.csv" "$dir/hold_free.log" "$dir/hold_pinned.log" \
  "$dir/hold_drift.csv" || exit 1
mv "$dir/tester_readings.csv" "$dir/tester_readings_transient.csv"
tester --drift hold_drift.csv || exit 1
# F10, V5: det_out's gate amplitude at P2, the larger of the two tones', over Md's overdrive
awk '/^md_vov_mv = / { v = $3 } /^dout_gate_peak_(2g4|4g)_mv = / { if ($3 + 0 > p) p = $3 + 0 }
     END { if (v <= 0 || p <= 0) exit 1; printf "dout_drive = %.4f\n", p / v }' \
  "$dir/mdvov.log" "$dir/tm_tran.log" \
  || { echo "testmode.sh: md_vov_mv or dout_gate_peak_*_mv missing from the logs" >&2; exit 1; }
