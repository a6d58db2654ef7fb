#!/usr/bin/env bash
# powerup: command bench of cinlna-sg13 (design review G4, R5, V5; the architecture, Power-down
# and low-power mode). benches/powerup.sp at the corner signoff gives ($SIGNOFF_HEADER,
# $SIGNOFF_NETLIST merged) with lna_ctrl in the deck as the flow's netlist in the kit's
# standard-cell transistors (flow/gl2spice.py on flow/lna_ctrl.gl.v, as benches/ctrl_spice.sh),
# so that the ramp sees the logic's own power-up state with rst_n held low, and det_en comes from
# a frame through the serial port. A command bench because that netlist is written at run time.
# One deck, both ramps (pd low, then pd high after alter): one parse, one .op. The ngspice log
# goes to stdout, where signoff looks for errors, followed by powerup_cpu_s; any failed step
# exits non-zero.
set -euo pipefail
# The shared merge script (benches/merged.sh): the corner's netlist with the extraction's duplicate
# fingers merged (the same figures at about a ninth of the core's cost, which pays for the logic's
# transistors), write_deck and run_deck.
source benches/merged.sh
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
python3 flow/gl2spice.py flow/lna_ctrl.gl.v "$cells/spice/sg13g2_stdcell.spice" \
  "$cells/verilog/sg13g2_stdcell.v" >"$dir/lna_ctrl_gl.spice"
grep -q '^\.subckt lna_ctrl_gl rst_n csb sck sdi det_en s0 s1 s2 s3 lp vdd vss$' "$dir/lna_ctrl_gl.spice" \
  || { echo "powerup.sh: lna_ctrl_gl's ports are not the deck's (rst_n csb sck sdi det_en s0..s3 lp vdd vss)" >&2; exit 1; }
merge_netlist
# dut.spice without vlp: lp is lna_ctrl's output here. The deck itself drives none of den,
# sel0..sel3 and lpn (no vden, vs0..vs3); checked, since two drivers on a node would hide the logic.
sed '/^vlp lpn /d' benches/dut.spice >"$dir/dut_ctrl.spice"
grep -q '^xlna .* lpn vdd 0 lna_top$' "$dir/dut_ctrl.spice" \
  || { echo "powerup.sh: benches/dut.spice's xlna line is not the one this bench expects" >&2; exit 1; }
write_deck powerup powerup \
  -e "s#^\.include benches/dut\.spice\$#.include $dir/dut_ctrl.spice\n.include $cells/spice/sg13g2_stdcell.spice\n.include $dir/lna_ctrl_gl.spice#"
grep -q "^\.include $dir/dut_ctrl\.spice\$" "$dir/powerup.sp" \
  || { echo "powerup.sh: the deck's dut.spice include was not replaced" >&2; exit 1; }
if grep -Eiq '^[vbie][^ ]* +(den|sel[0-3]|lpn) ' "$dir/dut_ctrl.spice" "$dir/powerup.sp"; then
  echo "powerup.sh: a source of the bench drives one of lna_ctrl's outputs (den, sel0..3, lpn)" >&2
  exit 1
fi
TIMEFORMAT='%U %S'
{ time run_deck powerup 2>&3; } 3>&2 2>"$dir/cpu.txt" || exit 1
for fig in powerup_dev_pct vbd_settle_ns vbd_err_end powerup_state_err powerup_pd_ua powerup_pd_line_mv; do
  grep -q "^$fig = " "$dir/powerup.log" || { echo "powerup.sh: the deck printed no $fig" >&2; exit 1; }
done
echo "powerup_cpu_s = $(awk '{ print $1 + $2 }' "$dir/cpu.txt")"
