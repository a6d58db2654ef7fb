cinlna-sg13 model, block benches: lna_cg, lna_nc, lna_bias, lna_det and the mixer load, 1-8 GHz
* Run by benches/model.sh at the corner signoff gives, on the same netlists (lna_cg and lna_nc
* extracted); the bias lines and port DC levels are the whole LNA's operating point at that corner
* (benches/model_lna.sp, op_*), set by model.sh as the .params below. Each block's ports are held
* by ideal sources at those levels; one copy of the block a driven port (ac 1 on that port, 0 on
* the others), so a copy's port currents are one column of the block's short-circuit admittance
* matrix, y_ij = current into port i per volt on port j (the architecture, Model; design review G1:
* the stages are fitted from these, never from the whole LNA's response). Port letters:
* r rfin, d d, o out, l lx, g vbcg, n vbnc, p vbpc.
*   lna_cg    ports r d g: Rin, A1, the node-d pole, and M1's gate line
*   lna_nc    ports r d o l n p (vbn and vbc held: they reach the gates through 20 kohm Rb_n and
*             Rb_c, and holding them ideal moves the LNA's 4 GHz gain by < 0.01 dB at tt): the
*             aux gates' and Mc's input admittances, gma and gmc, the output admittance, RL, the
*             feedback terms, and the cascode gate lines
*   lna_bias  ports g n p, with the top-level wire loads of its lines (spice/lna_wires.spice) and
*             iref = 50 uA: what loads the gate lines of M1 and the cascodes at RF (vbn, vbc and
*             vbd held). AC-grounding vbcg, vbnc or vbpc in the whole LNA raises its 4 GHz gain by
*             0.25, 0.36 and 0.56 dB at tt: the lines carry signal, so the model must hold them.
*   lna_det   rf with det_en = 0 (vbd as in the LNA), at rfin's and at out's DC: the detectors' load
*   mixer_load as the LNA sees it (benches/mixer_load.spice), at out's DC
.param vrf=0 vd=0.5 vout=0.6 vlx=1.2 vbcg=0.7 vbn=0.65 vbnc=0.88 vbpc=0.34 vbc=0.79 vbd=0
.include benches/mixer_load.spice
.include spice/lna_wires.spice
vdd vdd 0 {vdd}
vbns vbn 0 {vbn}
vbcs vbc 0 {vbc}
vbds vbd 0 {vbd}

* cg: one copy a driven port
vcg_rr kcgrr 0 dc {vrf} ac 1
vcg_rd kcgrd 0 dc {vd} ac 0
vcg_rg kcgrg 0 dc {vbcg} ac 0
xcgr kcgrr kcgrd kcgrg vdd 0 lna_cg
vcg_dr kcgdr 0 dc {vrf} ac 0
vcg_dd kcgdd 0 dc {vd} ac 1
vcg_dg kcgdg 0 dc {vbcg} ac 0
xcgd kcgdr kcgdd kcgdg vdd 0 lna_cg
vcg_gr kcggr 0 dc {vrf} ac 0
vcg_gd kcggd 0 dc {vd} ac 0
vcg_gg kcggg 0 dc {vbcg} ac 1
xcgg kcggr kcggd kcggg vdd 0 lna_cg
* nc: one copy a driven port
vnc_rr kncrr 0 dc {vrf} ac 1
vnc_rd kncrd 0 dc {vd} ac 0
vnc_ro kncro 0 dc {vout} ac 0
vnc_rl kncrl 0 dc {vlx} ac 0
vnc_rn kncrn 0 dc {vbnc} ac 0
vnc_rp kncrp 0 dc {vbpc} ac 0
xncr kncrr kncrd kncro kncrl vbn kncrn kncrp vbc vdd 0 lna_nc
vnc_dr kncdr 0 dc {vrf} ac 0
vnc_dd kncdd 0 dc {vd} ac 1
vnc_do kncdo 0 dc {vout} ac 0
vnc_dl kncdl 0 dc {vlx} ac 0
vnc_dn kncdn 0 dc {vbnc} ac 0
vnc_dp kncdp 0 dc {vbpc} ac 0
xncd kncdr kncdd kncdo kncdl vbn kncdn kncdp vbc vdd 0 lna_nc
vnc_or kncor 0 dc {vrf} ac 0
vnc_od kncod 0 dc {vd} ac 0
vnc_oo kncoo 0 dc {vout} ac 1
vnc_ol kncol 0 dc {vlx} ac 0
vnc_on kncon 0 dc {vbnc} ac 0
vnc_op kncop 0 dc {vbpc} ac 0
xnco kncor kncod kncoo kncol vbn kncon kncop vbc vdd 0 lna_nc
vnc_lr knclr 0 dc {vrf} ac 0
vnc_ld kncld 0 dc {vd} ac 0
vnc_lo knclo 0 dc {vout} ac 0
vnc_ll kncll 0 dc {vlx} ac 1
vnc_ln kncln 0 dc {vbnc} ac 0
vnc_lp knclp 0 dc {vbpc} ac 0
xncl knclr kncld knclo kncll vbn kncln knclp vbc vdd 0 lna_nc
vnc_nr kncnr 0 dc {vrf} ac 0
vnc_nd kncnd 0 dc {vd} ac 0
vnc_no kncno 0 dc {vout} ac 0
vnc_nl kncnl 0 dc {vlx} ac 0
vnc_nn kncnn 0 dc {vbnc} ac 1
vnc_np kncnp 0 dc {vbpc} ac 0
xncn kncnr kncnd kncno kncnl vbn kncnn kncnp vbc vdd 0 lna_nc
vnc_pr kncpr 0 dc {vrf} ac 0
vnc_pd kncpd 0 dc {vd} ac 0
vnc_po kncpo 0 dc {vout} ac 0
vnc_pl kncpl 0 dc {vlx} ac 0
vnc_pn kncpn 0 dc {vbnc} ac 0
vnc_pp kncpp 0 dc {vbpc} ac 1
xncp kncpr kncpd kncpo kncpl vbn kncpn kncpp vbc vdd 0 lna_nc
* bs: one copy a driven port
vbs_gg kbsgg 0 dc {vbcg} ac 1
vbs_gn kbsgn 0 dc {vbnc} ac 0
vbs_gp kbsgp 0 dc {vbpc} ac 0
ibg vdd kbig 50u
xbiasg kbig kbsgg vbn kbsgn kbsgp vbc vbd 0 0 0 biasg_den vdd 0 lna_bias
xwbg 0 0 0 kbsgg 0 kbsgn kbsgp 0 0 0 0 0 kbig 0 0 0 0 0 0 0 0 0 lna_wires
vbs_ng kbsng 0 dc {vbcg} ac 0
vbs_nn kbsnn 0 dc {vbnc} ac 1
vbs_np kbsnp 0 dc {vbpc} ac 0
ibn vdd kbin 50u
xbiasn kbin kbsng vbn kbsnn kbsnp vbc vbd 0 0 0 biasn_den vdd 0 lna_bias
xwbn 0 0 0 kbsng 0 kbsnn kbsnp 0 0 0 0 0 kbin 0 0 0 0 0 0 0 0 0 lna_wires
vbs_pg kbspg 0 dc {vbcg} ac 0
vbs_pn kbspn 0 dc {vbnc} ac 0
vbs_pp kbspp 0 dc {vbpc} ac 1
ibp vdd kbip 50u
xbiasp kbip kbspg vbn kbspn kbspp vbc vbd 0 0 0 biasp_den vdd 0 lna_bias
xwbp 0 0 0 kbspg 0 kbspn kbspp 0 0 0 0 0 kbip 0 0 0 0 0 0 0 0 0 lna_wires
* lna_det, test mode off (det_en = 0), its rf at rfin's DC (din) and at out's DC (dout)
vdt_i dt_i 0 dc {vrf} ac 1
xdti dt_i vbd 0 dti_o vdd 0 lna_det
vdt_o dt_o 0 dc {vout} ac 1
xdto dt_o vbd 0 dto_o vdd 0 lna_det
* the mixer's input device
vmx mx 0 dc {vout} ac 1
xmx mx 0 mixer_load
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 141 1e9 8e9
* ngspice's source current flows into the source's + terminal: the block's port current is -i
let cg_rr = -i(vcg_rr)
let cg_dr = -i(vcg_rd)
let cg_gr = -i(vcg_rg)
let cg_rd = -i(vcg_dr)
let cg_dd = -i(vcg_dd)
let cg_gd = -i(vcg_dg)
let cg_rg = -i(vcg_gr)
let cg_dg = -i(vcg_gd)
let cg_gg = -i(vcg_gg)
wrdata model_cg.dat cg_rr cg_dr cg_gr cg_rd cg_dd cg_gd cg_rg cg_dg cg_gg
let nc_rr = -i(vnc_rr)
let nc_dr = -i(vnc_rd)
let nc_or = -i(vnc_ro)
let nc_lr = -i(vnc_rl)
let nc_nr = -i(vnc_rn)
let nc_pr = -i(vnc_rp)
let nc_rd = -i(vnc_dr)
let nc_dd = -i(vnc_dd)
let nc_od = -i(vnc_do)
let nc_ld = -i(vnc_dl)
let nc_nd = -i(vnc_dn)
let nc_pd = -i(vnc_dp)
let nc_ro = -i(vnc_or)
let nc_do = -i(vnc_od)
let nc_oo = -i(vnc_oo)
let nc_lo = -i(vnc_ol)
let nc_no = -i(vnc_on)
let nc_po = -i(vnc_op)
let nc_rl = -i(vnc_lr)
let nc_dl = -i(vnc_ld)
let nc_ol = -i(vnc_lo)
let nc_ll = -i(vnc_ll)
let nc_nl = -i(vnc_ln)
let nc_pl = -i(vnc_lp)
let nc_rn = -i(vnc_nr)
let nc_dn = -i(vnc_nd)
let nc_on = -i(vnc_no)
let nc_ln = -i(vnc_nl)
let nc_nn = -i(vnc_nn)
let nc_pn = -i(vnc_np)
let nc_rp = -i(vnc_pr)
let nc_dp = -i(vnc_pd)
let nc_op = -i(vnc_po)
let nc_lp = -i(vnc_pl)
let nc_np = -i(vnc_pn)
let nc_pp = -i(vnc_pp)
wrdata model_nc.dat nc_rr nc_dr nc_or nc_lr nc_nr nc_pr nc_rd nc_dd nc_od nc_ld nc_nd nc_pd nc_ro nc_do nc_oo nc_lo nc_no nc_po nc_rl nc_dl nc_ol nc_ll nc_nl nc_pl nc_rn nc_dn nc_on nc_ln nc_nn nc_pn nc_rp nc_dp nc_op nc_lp nc_np nc_pp
let bs_gg = -i(vbs_gg)
let bs_ng = -i(vbs_gn)
let bs_pg = -i(vbs_gp)
let bs_gn = -i(vbs_ng)
let bs_nn = -i(vbs_nn)
let bs_pn = -i(vbs_np)
let bs_gp = -i(vbs_pg)
let bs_np = -i(vbs_pn)
let bs_pp = -i(vbs_pp)
wrdata model_bias.dat bs_gg bs_ng bs_pg bs_gn bs_nn bs_pn bs_gp bs_np bs_pp
let det_in = -i(vdt_i)
let det_out = -i(vdt_o)
let mix = -i(vmx)
wrdata model_load.dat det_in det_out mix
.endc
.end
