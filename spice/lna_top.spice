* lna_top: cinlna-sg13, the whole LNA (the architecture, Block diagram, Cells and ports).
* rfin: the pad (50 ohm source and 100 fF of pad and ESD are the bench's); rfout: to the mixer.
* tp: the test pin (lna_mux); iref: 50 uA from the bench; det_en, s0..s3, lp: from lna_ctrl;
* pd: the power-down pin (active high) from the receiver's sequencer (the architecture,
* Power-down and low-power mode): lna_bias cuts every branch and line, gates det_en into den for
* the detectors, and lna_mux opens tp; lp halves the core's currents through lna_bias's mirrors.
* The off-core inductors' L, Q at 3.5 GHz and parasitic C across each as deck parameters, with
* the values of the design as defaults (C 0: ind_q alone), so that a run can move them
* (signoff sim ... --at ls_l=4.4n; datasheet, Integrator's conditions).
.param ls_l=4n ls_q=8 ls_cp=0 ll_l=5n ll_q=6 ll_cp=0
.subckt lna_top rfin rfout tp iref pd det_en s0 s1 s2 s3 lp vdd vss
xcore rfin rfout lx vbcg vbn vbnc vbpc vbc vdd vss lna_core
* Ls 4 nH (Q 8, R 11 ohm): resonates the ~0.5 pF at rfin near 3.5 GHz, DC path of M1's current.
xls rfin vss ind_q l={ls_l} q={ls_q}
cls rfin vss {ls_cp}
* LL 5 nH (Q 6, R 18 ohm): with RL (~130 ohm) a low-Q load tuned by the ~0.35 pF at out (Cx in
* series with xa's drain capacitance is most of it) into the band, so the gain holds to 5 GHz
* (docs/failures.md, 69).
xll vdd lx ind_q l={ll_l} q={ll_q}
cll vdd lx {ll_cp}
xbias iref vbcg vbn vbnc vbpc vbc vbd det_en pd lp den vdd vss lna_bias
xdin rfin vbd den din vdd vss lna_det
xdout rfout vbd den dout vdd vss lna_det
xmux din dout vbcg vbn s0 s1 s2 s3 pd tp vdd vss lna_mux
* estimated wire loads of the top-level routes (spice/lna_wires.spice): dropped from an LVS netlist
xwires rfin rfout lx vbcg vbn vbnc vbpc vbc vbd din dout tp iref det_en s0 s1 s2 s3 pd lp den vss
+ lna_wires
.ends lna_top
