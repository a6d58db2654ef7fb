# cinlna-sg13 datasheet

A 2.4-5 GHz noise-cancelling low-noise amplifier, hard IP on IHP SG13G2 (sg13_lv MOS, rppd,
cap_cmim), for the receiver of a low-power multi-standard IoT radio. It takes a 50 ohm pad and
drives the on-chip mixer's input device with 10 dB or more of voltage gain from one 1.2 V
supply, and has a DC-only test mode with which a production tester screens the gain from two
detector readings at two tone levels (specification, Scope).

Every figure below is marked with the netlist that made it:
- **extracted**: lna_cg and lna_nc simulated from their layouts' extraction (capacitance only),
  lna_bias, lna_det and lna_mux from their schematics with estimated wire loads (docs/layout.md),
  the inductors as ind_q models (series R for Q 8, or 6 for the load, at 3.5 GHz), the mixer's
  input device as the load;
- **schematic**: every cell from its schematic, with the estimated wire loads;
- **model**: the Verilog-A model (model/lna_model.va) fitted at the same corner from block
  benches on the extracted core;
- **logic**: lna_ctrl's RTL or the flow's gate-level netlist.

## Block diagram

```
 rfin (pad) --+--> lna_cg: M1 common gate, gate at vbcg, R1 to vdd --> d --Cc_c--> Mc (CS) --+
 50 ohm source|                                                                              |
 Ls to vss    +--Cc_n--> Mn - Mnc -+  cascoded current-reuse                                 v
 (off core)   +--Cc_p--> Mp - Mpc -+-- xa --Cx-------------------------------------> out (rfout) --> mixer
                 Rf: xa -> Mp gate (DC)                                RL in series with LL to vdd
 lna_det x2: din senses rfin, dout senses rfout --> lna_mux (a0 din, a1 dout, a2 vbcg, a3 vbn) --> tp
 lna_bias: iref (50 uA) -> vbcg vbn vbnc vbpc vbc, vbd (0 when det_en = 0)
 lna_ctrl: serial port (rst_n, csb, sck, sdi) -> det_en, s[3:0]
```

The input device M1's channel noise gives opposite-sign voltages at rfin and d; the aux pair
(from rfin) and the combiner Mc (from d) sum their currents in RL + LL so that it cancels when
gma Rs = gmc R1 (architecture.md, Block diagram).

## Pins

| pin | direction | level | what |
|---|---|---|---|
| vdd, vss | supply | 1.08-1.32 V | one supply; vss is the substrate |
| rfin | in | DC ~20 mV (Ls to vss) | the 50 ohm pad; Ls (4 nH, off the core) returns M1's current |
| rfout | out | DC ~0.6 V | to the mixer's input device (AC coupled there) |
| iref | in | 50 uA into the pin, from vdd | the bias reference |
| tp | out | 0-vdd, high-Z when the test mode is off | the test pin: one of din, dout, vbcg, vbn |
| rst_n | in | CMOS, active low | asynchronous reset of lna_ctrl: test mode off |
| csb, sck, sdi | in | CMOS | lna_ctrl's serial control port (below) |

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.08 to 1.32 V (1.2 V typical) |
| temperature | -40 to 85 C |
| reference current iref | 50 uA |
| source | 50 ohm, 2.4 to 5 GHz |
| load | the mixer's input device: sg13_lv_nmos 16 x 0.13 um through 2 pF (benches/mixer_load.spice) |
| corners judged | tt (1.2 V, 27 C); ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C) with slow/fast passives; project corners ff_hot_lo (ff, 1.08 V, 85 C), ff_hot_hi (ff, 1.32 V, 85 C), ss_bcs_hot (ss MOS, fast passives, 1.08 V, 85 C); 30 mismatch samples at ss_cold |

## Figures

<!-- rows: generated -->
<!-- rows: end -->

![gain and S11 against frequency at every corner](ds_gain_s11.png)
![NF against frequency at every corner](ds_nf.png)
![Rollett K against frequency at every corner](ds_k.png)
![input P1dB at 4 GHz: the model's sweep and the transistors' points](ds_p1db.png)
![the test pin through the reading sequence](ds_testmode.png)

## Layout

The drawn core, lna_cg (west) and lna_nc (east) abutted: 188.1 x 72.6 um (docs/layout.md).
lna_bias, lna_det and lna_mux are not drawn yet; the inductors and the pad stay off the core.

![the core as drawn](lna_core_layout.png)

## Test procedure (production tester)

The tester needs a CW source into the pad (50 ohm, available power set in dBm) and a DC voltmeter
on tp (load 1 Mohm || 10 pF or lighter).

1. Power up with vdd in range and iref = 50 uA; hold rst_n low for 100 ns or more, then high
   (test mode off, tp high-impedance, detectors unpowered).
2. Write the test mode on with the mux on din (serial port, below). The detectors' bias settles
   in under 300 ns (powerup bench, row powerup_vbd); each detector zeroes itself in the first
   ~100 ns after det_en rises (at whatever tone is applied then) and holds that point while the
   test mode stays on, so the readings below follow within 300 ns.
3. For each tone, 2.4 GHz then 4 GHz: apply P1 = -44 dBm, wait 300 ns, read din (the mean of
   the last 20 ns or longer); apply P2 = -34 dBm, wait 300 ns, read din. Write the mux to dout;
   read dout at P1 and at P2 the same way (design review F8: both readings of one detector on
   one mux setting, so that the residue of the previous setting cancels in the difference).
4. Bias monitors last: write the mux to vbcg, then vbn, and read each (bias screens).
5. Write the test mode off (or pull rst_n low).
6. Gain at each tone: G = 10 log10[(dout(P2) - dout(P1)) / (din(P2) - din(P1))] dB. lna_det's
   reading falls as the tone grows: both differences are negative, and a reading pair that does
   not fall is refused. `python3 python/cinlna/tester.py gain READINGS.csv --sense falling` does
   this from the tester's log (columns freq_hz, level_dbm, din_v, dout_v, two levels a
   frequency) and refuses a missing, garbled or non-monotonic reading with a message and a
   non-zero exit.

Settle times are for the tester's 10 pF: each detector drives the mux from about 2 kohm or less
(design review F9) and a reading settles to 5 uV within the 300 ns window (row testmode_settle).

**Reading accuracy.** din's difference is only about 1 mV (1.1-1.2 mV at tt, testmode bench),
dout's about 30 times larger. An error e on each din reading, of opposite signs, moves the gain
by 10/ln10 x 2e / (din difference): 10 uV moves it by 0.087 dB at a 1 mV difference (tester.py
prints this bound, gain_err_bound_*, for every frequency of a log). The tester's voltmeter needs
a resolution of a few microvolts and the same offset on both din readings (one range, one
channel), which the order of step 3 gives.

## Serial control port (lna_ctrl)

Three wires and a reset, at vdd's CMOS levels (rtl/lna_ctrl.sv, its header):

| pin | what |
|---|---|
| rst_n | asynchronous reset, active low: test mode off (det_en = 0, s = 0, tp high-impedance) |
| csb | chip select, active low; a frame is the time csb is low; the word applies when csb rises |
| sck | serial clock, 50 MHz at most; sdi is sampled on its rising edge |
| sdi | data, changed on sck's falling edge |

One 8-bit word, MSB first: b7..b3 reserved (write 0), b2 test_en, b1..b0 sel. A frame applies only
when exactly 8 bits were sampled and the reserved bits are 0; any other frame changes nothing (sdi
stuck at 1 never turns the test mode on). csb falls 10 ns or more before the first sampling edge
and rises 10 ns or more after the last; rst_n is released while csb is high.

| word | det_en | tp |
|---|---|---|
| 0x04 | 1 | din (input detector, s0) |
| 0x05 | 1 | dout (output detector, s1) |
| 0x06 | 1 | vbcg (bias monitor, s2) |
| 0x07 | 1 | vbn (bias monitor, s3) |
| 0x00 | 0 | high-impedance, detectors off |

The logic is lna_ctrl through the kit's OpenROAD flow (flow/, 67 cells), timed at the slow and fast
corners with a 5 % derate (rows flow_*). Its gate-level netlist is the one the test-mode bench
writes frames to (through d_cosim, with the kit's cell models) and, in the cells' transistors, the
one the ctrl_spice bench writes four frames to at every corner (row ctrl_spice).


## Records kept out of CI

`make model-records` (benches/model_records.sh) runs, at tt, what is too long for CI at every
corner: IIP3 from two tones (4.0 and 4.1 GHz, -35 and -30 dBm each), a fine P1dB sweep 0.25 dB
apart, and NF against frequency of the model beside the transistors'. Its last complete run was
made on the model's own branch (commit 1692b1f), before the bias lines were decoupled in
lna_bias (docs/failures.md, 54) and before the auto-zeroed lna_det; its figures are therefore
those of the earlier circuit, which had ~0.9 dB less gain at 4 GHz:

| record (tt, core extracted) | model | transistors |
|---|---|---|
| IIP3, two tones at 4.0/4.1 GHz | -2.18 dBm | -2.00 dBm (IM3 slope 3.03) |
| input P1dB at 4 GHz, 0.25 dB steps | -12.73 dBm | -12.78 dBm |
| NF at 2.4 / 4 / 5 GHz | 4.61 / 3.69 / 3.48 dB | 3.98 / 3.71 / 4.02 dB |

Failures of the model recorded there: its noise is white (a series vn and a shunt in fitted at
3.7-4.3 GHz), so its NF matches the transistors' at 4 GHz only and misses by up to 0.6 dB at the
band edges (docs/failures.md, 44). A rerun on the present circuit was started in this revision
and stopped unfinished; the model bench's own P1dB at tt on it is in the table above.

## What this datasheet does not cover

The bias, detector and mux cells are not drawn; their figures come from schematics with
estimated wire loads. Open items, each with its best figure: signoff/pending.
