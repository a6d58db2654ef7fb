cinlna-sg13 input_levels: DC transfer of one standard cell on an input of lna_ctrl
* What it is for: the logic input levels of rst_n, csb, sck and sdi (datasheet, Integrator's
* conditions). Each of those pins drives one cell of the kit's library in the flow's netlist
* (flow/lna_ctrl.gl.v: sg13g2_buf_1 on rst_n and sdi, sg13g2_buf_2 on csb and sck); this deck
* sweeps that cell's input from 0 to vdd in its transistors and prints where its output leaves
* each rail. benches/input_levels.sh runs it once a cell, corner, supply and temperature: it
* supplies the models (.lib), .temp, .param vdd and the subcircuit dut (ports x a vdd vss, the
* cell under test), and collects the figures. The cells are non-inverting (two inverters).
*   vil_10_mv  highest input with the output within 10 % of vdd of 0 (read as 0)
*   vih_10_mv  lowest input with the output within 10 % of vdd of vdd (read as 1)
*   vil_ug_mv, vih_ug_mv  the two points where the cell's gain dv(x)/dv(a) is 1 (the
*              classical VIL and VIH: between them the cell amplifies noise on the pin)
*   vm_mv      the switching point, output at vdd/2
* No load on x: at DC the next gates draw no current.
vdd vdd 0 {vdd}
va a 0 0
xdut x a vdd 0 dut
.control
set num_threads=1
* the supply from the operating point, as numbers for the sweep's end and the measures' levels
op
let vs = v(vdd)
let lo = 0.1*vs
let mid = 0.5*vs
let hi = 0.9*vs
set vsup = $&vs
set vlo = $&lo
set vmid = $&mid
set vhi = $&hi
dc va 0 $vsup 1m
let gain = deriv(v(x))
meas dc vil_10 when v(x)=$vlo cross=1
meas dc vih_10 when v(x)=$vhi cross=last
meas dc vil_ug when gain=1 rise=1
meas dc vih_ug when gain=1 fall=last
meas dc vm when v(x)=$vmid cross=1
let vil_10_mv = 1e3*vil_10
let vih_10_mv = 1e3*vih_10
let vil_ug_mv = 1e3*vil_ug
let vih_ug_mv = 1e3*vih_ug
let vm_mv = 1e3*vm
print vil_10_mv vih_10_mv vil_ug_mv vih_ug_mv vm_mv
.endc
.end
