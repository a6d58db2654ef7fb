cinlna-sg13 power: supply power at test mode off, reference current included, from a transient
* The kit and tool notes: a failed operating point silently turns into a transient one, so the idle
* current is read from a transient after settling, not from .op. iref is drawn from vdd (dut.spice).
* Then the same with lp high (the low-power mode; the architecture, Power-down and low-power mode):
* lp's power and its share of the full mode's, the row lp_power (<= 60 %).
.include benches/dut.spice
* the source as in the other benches: 50 ohm behind a DC block
rs s1 0 50
cb s1 rfin 1n
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set num_threads=1
tran 1n 2u
meas tran i_avg avg i(vdd) from=1.5u to=2u
meas tran v_avg avg v(vdd) from=1.5u to=2u
let power_mw = -i_avg*v_avg*1e3
print power_mw
* lp high: a new operating point and transient with vlp at the supply (benches/dut.spice)
alter vlp dc = $&v_avg
tran 1n 2u
meas tran i_avg_lp avg i(vdd) from=1.5u to=2u
meas tran v_avg_lp avg v(vdd) from=1.5u to=2u
let power_lp_mw = -i_avg_lp*v_avg_lp*1e3
let vlp_lp = v(lpn)[length(time) - 1]
print vlp_lp
print power_lp_mw
let lp_share_pct = 100*power_lp_mw/tran1.power_mw
print lp_share_pct
.endc
.end
