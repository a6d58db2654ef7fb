# lna_ctrl: timing of the 3-wire serial control port (rtl/lna_ctrl.sv header).
# Units: ns and pF, as the kit's Liberty.
#
# sck: 50 MHz at most. The tester changes sdi on sck's falling edge, within 2 ns.
create_clock -name sck -period 20 -waveform {0 10} [get_ports sck]
# csb clocks the applied register on its rising edge. Modelled as a clock of twice sck's
# period that rises 10 ns after a sampling edge of sck (the least lag after the last bit) and
# falls 10 ns before one (the least lead before the first bit): the two budgets of the
# interface, and the hold from csb rising to the next sck edge, are then timed as paths.
create_clock -name csb -period 40 -waveform {10 30} [get_ports csb]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n csb sck sdi}]
# Loads, with 200 um of wire each (20 fF, spice/lna_wires.spice). s0..s3: 0.105 pF was measured
# by charge in ngspice when each s drove lna_mux's 100 um NMOS gate and its inverter (82 fF);
# since lna_mux gates each s with pd (a NAND2 per channel, two 2 um gates, ~8 fF) the cells see
# ~28 fF, and the former figure is kept as a bound (the flow sized the outputs for more load than
# they drive). det_en drives lna_bias's NAND2 with pd (~3 fF) and the same wire. lp drives lna_bias's
# lp inverter and switch gates (Mli, Mt1_p, Mt4_p, Msw2: ~7 um of gate, ~11 fF from the gate
# areas, not measured by charge) and the same wire: 0.030 pF, the estimate this was set to before
# the switches were drawn, holds.
set_load 0.105 [get_ports {s[*]}]
set_load 0.025 [get_ports det_en]
set_load 0.030 [get_ports lp]

set_input_delay -clock sck -clock_fall -max 2.0 [get_ports sdi]
set_input_delay -clock sck -clock_fall -min -2.0 [get_ports sdi]
# rst_n is asynchronous, released while csb is high and sck quiet. Its release must reach every
# flop within 10 ns (recovery, at either clock): a bound from the port, clock latency left out.
set_input_delay -clock sck 0.0 [get_ports rst_n]
set_max_delay 10.0 -from [get_ports rst_n] -ignore_clock_latency
# Its release keeps no removal (hold) check: no clock edge comes within 10 ns of it.
set_false_path -hold -from [get_ports rst_n]
# det_en and s reach lna_mux, and lp lna_bias, within 20 ns of csb rising (the mux settles in
# hundreds of ns; lp is a static setting, given 1 us to settle by the architecture).
set_output_delay -clock csb -max 20.0 [all_outputs]
set_output_delay -clock csb -min 0.0 [all_outputs]

# The sign-off derate: 5 % on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
