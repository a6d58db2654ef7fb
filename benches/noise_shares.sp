cinlna-sg13 noise_shares: the largest contributors to the output noise, 2.4-5 GHz, on the schematics
* The noise bench's deck with the contributors' shares echoed at 2.4, 4 and 5 GHz (fractions of the
* output noise without the source, design review F5). It names devices, which extraction renames,
* so it runs on the schematics only: `make noise-shares` (design review G4). No row reads it.
.include benches/dut.spice
vs src 0 dc 0 ac 1
rs src s1 50 noisy=0
cb s1 rfin 1
vden den 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 27 2.4e9 5e9 1
setplot noise1
let tot = onoise_spectrum^2
let sh_m1 = onoise_n.xlna.xcore.xcg.xm1.nsg13_lv_nmos^2/tot
let sh_r1 = onoise_n.xlna.xcore.xcg.xr1.nr1^2/tot
let sh_mn = onoise_n.xlna.xcore.xnc.xmn.nsg13_lv_nmos^2/tot
let sh_mp = onoise_n.xlna.xcore.xnc.xmp.nsg13_lv_pmos^2/tot
let sh_casc = (onoise_n.xlna.xcore.xnc.xmnc.nsg13_lv_nmos^2+onoise_n.xlna.xcore.xnc.xmpc.nsg13_lv_pmos^2)/tot
let sh_mc = onoise_n.xlna.xcore.xnc.xmc.nsg13_lv_nmos^2/tot
let sh_rl = onoise_n.xlna.xcore.xnc.xrl.nr1^2/tot
let sh_ls = onoise_r.xlna.xls.r1^2/tot
let sh_ll = onoise_r.xlna.xll.r1^2/tot
let sh_rb = (onoise_n.xlna.xcore.xnc.xrbn.nr1^2+onoise_n.xlna.xcore.xnc.xrbc.nr1^2+onoise_n.xlna.xcore.xnc.xrf.nr1^2)/tot
foreach i 0 16 26
  let fg = frequency[$i]/1e9
  let a1 = sh_m1[$i]
  let a2 = sh_r1[$i]
  let a3 = sh_mn[$i]
  let a4 = sh_mp[$i]
  let a5 = sh_casc[$i]
  let a6 = sh_mc[$i]
  let a7 = sh_rl[$i]
  let a8 = sh_ls[$i]
  let a9 = sh_ll[$i]
  let a10 = sh_rb[$i]
  echo "noise shares at $&fg GHz: M1 $&a1 R1 $&a2 Mn $&a3 Mp $&a4 cascodes $&a5 Mc $&a6 RL $&a7 Ls $&a8 LL $&a9 bias-R $&a10"
end
let share_m1_4g = sh_m1[16]
let share_r1_4g = sh_r1[16]
let share_aux_4g = sh_mn[16] + sh_mp[16] + sh_casc[16]
let share_mc_4g = sh_mc[16]
print share_m1_4g share_r1_4g share_aux_4g share_mc_4g
.endc
.end
