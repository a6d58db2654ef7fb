#!/usr/bin/env bash
# flow/run.sh RUN_DIR: lna_ctrl through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME, platform
# ihp-sg13g2) in RUN_DIR, then its sign-off figures, printed as "name = number":
#   route_violations   the detailed router's last count (logs: DRT-0199), checked against its report
#   drc_violations     KLayout DRC of the final GDS, the platform deck without its global density
#                      rules (drc_density_violations: those, from ORFS `make drc`)
#   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
#                      OpenSTA on the routed design, its extracted SPEF, flow/lna_ctrl.sdc,
#                      propagated clocks, 5 % derate early and late, one corner at a time
#   sdc_issues         lines that OpenSTA's check_setup prints at the two corners (unconstrained
#                      endpoints, missing delays, loops): none for a clean constraint set
#   electrical_violations  Liberty's max slew, capacitance and fanout missed, at the two corners
#   flow_seconds       wall time of the flow
# and writes RUN_DIR/lna_ctrl.gl.v, the final netlist with its generator's header (committed as
# flow/lna_ctrl.gl.v by `make gl-netlist`). Any missing report or unread figure exits non-zero.
set -euo pipefail
run=${1:?usage: flow/run.sh RUN_DIR}
flow=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts of the kit)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
die() { echo "flow/run.sh: $*" >&2; exit 1; }
mkdir -p "$run"
run=$(cd "$run" && pwd)
# Yosys's abc hangs with a long TMPDIR; two threads keep the result the same on any machine.
tmp=$(mktemp -d /tmp/orfs.XXXXXX)
trap 'rm -rf "$tmp"' EXIT
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$flow/config.mk" FLOW_DIR="$flow"
      WORK_HOME="$run" NUM_CORES=2)
start=$(date +%s)
TMPDIR=$tmp "${orfs[@]}" finish >"$run/orfs.log" 2>&1 || { tail -40 "$run/orfs.log"; die "the flow failed (orfs.log)"; }
TMPDIR=$tmp "${orfs[@]}" drc >>"$run/orfs.log" 2>&1 || { tail -40 "$run/orfs.log"; die "the DRC step failed (orfs.log)"; }
echo "flow_seconds = $(( $(date +%s) - start ))"
res=$run/results/ihp-sg13g2/lna_ctrl/base
rep=$run/reports/ihp-sg13g2/lna_ctrl/base
logs=$run/logs/ihp-sg13g2/lna_ctrl/base
for f in "$res/6_final.odb" "$res/6_final.v" "$res/6_final.spef" "$logs/5_2_route.log" \
         "$rep/5_route_drc.rpt" "$rep/6_drc.lyrdb" "$rep/6_drc_count.rpt"; do
  [[ -f $f ]] || die "the flow left no ${f#$run/}"
done

# Routing: the router's last violation count, and its report must agree (one entry a violation).
route=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$logs/5_2_route.log" | tail -1)
[[ $route =~ ^[0-9]+$ ]] || die "no violation count in 5_2_route.log"
listed=$(grep -c '^violation type' "$rep/5_route_drc.rpt" || true)
(( listed == route )) || die "5_route_drc.rpt lists $listed violations, the router's log $route"
echo "route_violations = $route"
# DRC: the platform's KLayout deck on the final GDS, one thread. Its global density rules (Activ,
# GatPoly, metal coverage of the whole chip) are judged on the chip after its fill, not on a
# block of 0.01 mm2 with no Activ or GatPoly fill of its own: drc_violations counts every other
# rule (the deck's densityRules=false); ORFS's own run of the deck with them is printed beside it.
drc_all=$(tr -d ' \n' <"$rep/6_drc_count.rpt")
[[ $drc_all =~ ^[0-9]+$ ]] || die "6_drc_count.rpt holds no count"
(( drc_all == $(grep -c '<value>' "$rep/6_drc.lyrdb" || true) )) || die "6_drc_count.rpt disagrees with 6_drc.lyrdb"
klayout -zz -rd in_gds="$res/6_final.gds" -rd report_file="$run/drc_local.lyrdb" -rd densityRules=false \
  -rd threads=1 -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" >"$run/drc_local.log" 2>&1 \
  || { tail -20 "$run/drc_local.log"; die "KLayout DRC failed"; }
grep -q '<categories>' "$run/drc_local.lyrdb" || die "drc_local.lyrdb is no KLayout report database"
drc=$(grep -c '<value>' "$run/drc_local.lyrdb" || true)
echo "drc_violations = $drc"
echo "drc_density_violations = $(( drc_all - drc ))"

# Timing: one OpenSTA session a corner, as sign-off judges them.
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  cat >"$run/sta_$corner.tcl" <<TCL
read_liberty $liberty
read_db $res/6_final.odb
read_sdc $flow/lna_ctrl.sdc
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "electrical violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
TCL
  openroad -no_init -no_splash -exit "$run/sta_$corner.tcl" >"$run/sta_$corner.log" 2>&1 \
    || { cat "$run/sta_$corner.log"; die "OpenSTA failed at $corner"; }
  for k in setup:max hold:min; do
    v=$(sed -n "s/^worst slack ${k#*:} \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$run/sta_$corner.log")
    [[ -n $v && $(grep -c "^worst slack ${k#*:} " "$run/sta_$corner.log") -eq 1 ]] \
      || { cat "$run/sta_$corner.log"; die "no worst ${k%:*} slack at $corner"; }
    echo "${k%:*}_slack_${corner}_ns = $v"
  done
  v=$(sed -n 's/^electrical violations \([0-9][0-9]*\)$/\1/p' "$run/sta_$corner.log")
  [[ -n $v ]] || { cat "$run/sta_$corner.log"; die "no electrical violation count at $corner"; }
  electrical=$(( ${electrical:-0} + v ))
  # check_setup prints nothing for a clean constraint set: any line between the markers is a fault.
  issues=$(sed -n '/^== check_setup$/,/^== end check_setup$/p' "$run/sta_$corner.log" | grep -vc '^== ' || true)
  (( issues == 0 )) || sed -n '/^== check_setup$/,/^== end check_setup$/p' "$run/sta_$corner.log"
  sdc_issues=$(( ${sdc_issues:-0} + issues ))
done
echo "sdc_issues = $sdc_issues"
echo "electrical_violations = $electrical"

# The final netlist, physical-only cells left out (ORFS's write_verilog), with its header.
{ echo "// Generated by flow/run.sh (make gl-netlist): lna_ctrl (rtl/lna_ctrl.sv) through ORFS, ihp-sg13g2, its 6_final.v. Do not edit."
  cat "$res/6_final.v"; } >"$run/lna_ctrl.gl.v"
