tune_dac bench: I_tun at held codes, I_ref, the test tone levels and the offset trim

.include cells/tune_dac.spice

Vdd vdd 0 {vdd}

* 1 uA reference as a Norton source
Ibias 0 ibias DC 1u
Rbias ibias 0 10Meg
Cbias ibias 0 2p

* logic from register-like drivers through kit buffers
Vcode0 code0_drv 0 0
Vcode1 code1_drv 0 0
Vcode2 code2_drv 0 0
Vcode3 code3_drv 0 0
Vcode4 code4_drv 0 0
Vcode5 code5_drv 0 0
Vtrial trial_drv 0 0
Vtonep tone_p_drv 0 0
Vtonen tone_n_drv 0 0
Vcal cal_en_drv 0 0
Vtrim0 trim0_drv 0 0
Vtrim1 trim1_drv 0 0
Vtrim2 trim2_drv 0 0
Vtrim3 trim3_drv 0 0
Vtrim4 trim4_drv 0 0
Vtrim5 trim5_drv 0 0
Vtrim6 trim6_drv 0 0
Rcode0 code0_drv code0_in 1k
Rcode1 code1_drv code1_in 1k
Rcode2 code2_drv code2_in 1k
Rcode3 code3_drv code3_in 1k
Rcode4 code4_drv code4_in 1k
Rcode5 code5_drv code5_in 1k
Rtrial trial_drv trial_in 1k
Rtonep tone_p_drv tone_p_in 1k
Rtonen tone_n_drv tone_n_in 1k
Rcal cal_en_drv cal_en_in 1k
Rtrim0 trim0_drv trim0_in 1k
Rtrim1 trim1_drv trim1_in 1k
Rtrim2 trim2_drv trim2_in 1k
Rtrim3 trim3_drv trim3_in 1k
Rtrim4 trim4_drv trim4_in 1k
Rtrim5 trim5_drv trim5_in 1k
Rtrim6 trim6_drv trim6_in 1k
Xb0 code0 code0_in vdd 0 sg13g2_buf_1
Xb1 code1 code1_in vdd 0 sg13g2_buf_1
Xb2 code2 code2_in vdd 0 sg13g2_buf_1
Xb3 code3 code3_in vdd 0 sg13g2_buf_1
Xb4 code4 code4_in vdd 0 sg13g2_buf_1
Xb5 code5 code5_in vdd 0 sg13g2_buf_1
Xbt trial trial_in vdd 0 sg13g2_buf_1
Xbp tone_p tone_p_in vdd 0 sg13g2_buf_1
Xbn tone_n tone_n_in vdd 0 sg13g2_buf_1
Xbc cal_en cal_en_in vdd 0 sg13g2_buf_1
Xbt0 trim0 trim0_in vdd 0 sg13g2_buf_1
Xbt1 trim1 trim1_in vdd 0 sg13g2_buf_1
Xbt2 trim2 trim2_in vdd 0 sg13g2_buf_1
Xbt3 trim3 trim3_in vdd 0 sg13g2_buf_1
Xbt4 trim4 trim4_in vdd 0 sg13g2_buf_1
Xbt5 trim5 trim5_in vdd 0 sg13g2_buf_1
Xbt6 trim6 trim6_in vdd 0 sg13g2_buf_1

* loads: pMOS diodes standing for the core's I_tun and I_ref inputs and the comparator bias
Vitun vdd itun_s 0
XMltun itun itun itun_s vdd sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Viref vdd iref_s 0
XMlref iref iref iref_s vdd sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Vicmp vdd icmp_s 0
XMlcmp icmp icmp icmp_s vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* iin held by the core's input amplifier at its rest level
Viin iin 0 0.5
* R_LP nodes held at 0.4 V, about the highest level either reaches under the tone, where the trim has
* least headroom
Vlpp itrimp 0 0.4
Vlpn itrimn 0 0.4

Xdut ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 itun iref iin icmp itrimp itrimn vdd 0 tune_dac

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vh = v(vdd)
set vhs = $&vh
let i0 = i(vitun) * 1e9
echo "itun_min_na = $&i0"
let ir = i(viref) * 1e9
echo "iref_na = $&ir"
let vin = v(ibias) * 1e3
echo "ibias_pin_mv = $&vin"
let ioff = abs(i(viin)) * 1e9
echo "itest_off_na = $&ioff"
let ic0 = i(vicmp) * 1e9
echo "icmp_off_na = $&ic0"
let itz = (abs(i(vlpp)) + abs(i(vlpn))) * 1e9
echo "itrim_zero_na = $&itz"

alter vcode0 dc = $vhs
alter vcode2 dc = $vhs
alter vcode3 dc = $vhs
alter vcode4 dc = $vhs
op
let i29 = i(vitun) * 1e9
echo "itun_mid_na = $&i29"
alter vtrial dc = $vhs
op
let i29t = i(vitun) * 1e9
echo "itun_trial_na = $&i29t"
alter vtrial dc = 0

alter vcode1 dc = $vhs
alter vcode5 dc = $vhs
op
let i63 = i(vitun) * 1e9
echo "itun_max_na = $&i63"

alter vcal dc = $vhs
op
let ic1 = i(vicmp) * 1e9
echo "icmp_na = $&ic1"
alter vtonep dc = $vhs
op
let ipos = i(viin) * 1e9
echo "itest_pos_na = $&ipos"
alter vtonep dc = 0
alter vtonen dc = $vhs
op
let ineg = -i(viin) * 1e9
echo "itest_neg_na = $&ineg"
alter vtonen dc = 0
op
let izero = abs(i(viin)) * 1e9
echo "itest_zero_na = $&izero"

* offset trim: one unit, then full scale on each side
alter vtrim0 dc = $vhs
op
let itl = i(vlpp) * 1e9
echo "itrim_lsb_na = $&itl"
alter vtrim1 dc = $vhs
alter vtrim2 dc = $vhs
alter vtrim3 dc = $vhs
alter vtrim4 dc = $vhs
alter vtrim5 dc = $vhs
op
let itp = i(vlpp) * 1e9
echo "itrimp_max_na = $&itp"
let itpo = abs(i(vlpn)) * 1e9
echo "itrimn_off_na = $&itpo"
alter vtrim6 dc = $vhs
op
let itn = i(vlpn) * 1e9
echo "itrimn_max_na = $&itn"
let itno = abs(i(vlpp)) * 1e9
echo "itrimp_off_na = $&itno"
.endc
.end
