filter_core headroom at full-scale tones, codes 0 and 63
.include ../cells/filter_core.spice
.include ../cells/tune_dac.spice
.option method=gear reltol=1e-4
.param vdd=1.2

* supply and bench sources
Vdd vdd 0 dc {vdd}
Vmid mid 0 dc {vdd/2}

* bias reference into the DAC, a Norton source of 1 uA behind 10 Mohm || 2 pF
Ibias 0 ibias dc 1u
Rbias ibias 0 10meg
Cbias ibias 0 2p

* DAC logic inputs held through 1 kohm, each at 0 or vdd as the control section sets the gain
Ec0 c0 0 vdd 0 0
Ec1 c1 0 vdd 0 0
Ec2 c2 0 vdd 0 0
Ec3 c3 0 vdd 0 0
Ec4 c4 0 vdd 0 0
Ec5 c5 0 vdd 0 0
Rc0 code0 c0 1k
Rc1 code1 c1 1k
Rc2 code2 c2 1k
Rc3 code3 c3 1k
Rc4 code4 c4 1k
Rc5 code5 c5 1k
Rtrial trial 0 1k
Rtonep tone_p 0 1k
Rtonen tone_n 0 1k
Rcal cal_en 0 1k
Xdac ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en itun iref iin vdd vdd 0 tune_dac

* input, Norton source of 10 Mohm || 2 pF
Iin 0 iin sin(0 2u 42k 0 0 0)
Rin iin 0 10meg
Cin iin 0 2p

* band-pass load
XRL ibp mid 0 rppd w=1u l=47.5u b=3
CL ibp mid 1p

Xdut iin ibp vlpp vlpn itun iref vdd 0 filter_core

* temperature for the 4 Ut estimate
Btemp tsense 0 v=temper
Rtemp tsense 0 1meg

.control
set num_threads=1

* code 0, 42kHz tone
alter ec0 gain = 0
alter ec1 gain = 0
alter ec2 gain = 0
alter ec3 gain = 0
alter ec4 gain = 0
alter ec5 gain = 0
alter @iin[sin] = [ 0 2u 42k 0 0 0 ]
tran 0.2u 400u 380u
let ut4 = 4 * 8.617e-5 * (vecmax(v(tsense)) + 273.15)
let m = vecmin(v(xdut.xopen.xsplit.xhold.d) - v(xdut.xopen.xsplit.s)) - ut4
let w_split_hold_tune = m
let m = vecmin(v(xdut.xopen.xsplit.s)) - ut4
let w_split_hold_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xsplit.xhold.d)) - ut4
let w_split_hold_feed = m
let m = vecmin(v(xdut.xopen.xsplit.xhold.g)) - ut4
let w_split_hold_bias = m
let m = vecmin(v(xdut.xopen.xsplit.xgeo.d) - v(xdut.xopen.xsplit.sa)) - ut4
let w_split_geo_tune = m
let m = vecmin(v(xdut.xopen.xsplit.sa)) - ut4
let w_split_geo_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xsplit.xgeo.d)) - ut4
let w_split_geo_feed = m
let m = vecmin(v(xdut.xopen.xsplit.xgeo.g)) - ut4
let w_split_geo_bias = m
let m = vecmin(v(xdut.xopen.xbp.xholdp.d) - v(xdut.xopen.xbp.sp)) - ut4
let w_bp_p_tune = m
let m = vecmin(v(xdut.xopen.xbp.sp)) - ut4
let w_bp_p_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xbp.xholdp.d)) - ut4
let w_bp_p_feed = m
let m = vecmin(v(xdut.xopen.xbp.xholdp.g)) - ut4
let w_bp_p_bias = m
let m = vecmin(v(xdut.xopen.xbp.xholdn.d) - v(xdut.xopen.xbp.sn)) - ut4
let w_bp_n_tune = m
let m = vecmin(v(xdut.xopen.xbp.sn)) - ut4
let w_bp_n_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xbp.xholdn.d)) - ut4
let w_bp_n_feed = m
let m = vecmin(v(xdut.xopen.xbp.xholdn.g)) - ut4
let w_bp_n_bias = m
let m = vecmin(v(xdut.xopen.xlp.xholdp.d) - v(xdut.xopen.xlp.sp)) - ut4
let w_lp_p_tune = m
let m = vecmin(v(xdut.xopen.xlp.sp)) - ut4
let w_lp_p_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xlp.xholdp.d)) - ut4
let w_lp_p_feed = m
let m = vecmin(v(xdut.xopen.xlp.xholdp.g)) - ut4
let w_lp_p_bias = m
let m = vecmin(v(xdut.xopen.xlp.xholdn.d) - v(xdut.xopen.xlp.sn)) - ut4
let w_lp_n_tune = m
let m = vecmin(v(xdut.xopen.xlp.sn)) - ut4
let w_lp_n_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xlp.xholdn.d)) - ut4
let w_lp_n_feed = m
let m = vecmin(v(xdut.xopen.xlp.xholdn.g)) - ut4
let w_lp_n_bias = m
let m = vecmin(v(xdut.xopen.xfbp.xhold.d) - v(xdut.xopen.xfbp.s)) - ut4
let w_fb_p_tune = m
let m = vecmin(v(xdut.xopen.xfbp.s)) - ut4
let w_fb_p_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xfbp.xhold.d)) - ut4
let w_fb_p_feed = m
let m = vecmin(v(xdut.xopen.xfbp.xhold.g)) - ut4
let w_fb_p_bias = m
let m = vecmin(v(xdut.xopen.xfbn.xhold.d) - v(xdut.xopen.xfbn.s)) - ut4
let w_fb_n_tune = m
let m = vecmin(v(xdut.xopen.xfbn.s)) - ut4
let w_fb_n_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xfbn.xhold.d)) - ut4
let w_fb_n_feed = m
let m = vecmin(v(xdut.xopen.xfbn.xhold.g)) - ut4
let w_fb_n_bias = m
let m = vecmin(v(xdut.xopen.xcm.xhold.d) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_tune = m
let m = vecmin(v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xcm.xhold.d)) - ut4
let w_cmfb_feed = m
let m = vecmin(v(xdut.xopen.xcm.xhold.g)) - ut4
let w_cmfb_bias = m
let m = vecmin(v(xdut.xopen.xebp.xhold.d) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_tune = m
let m = vecmin(v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xebp.xhold.d)) - ut4
let w_exp_bp_feed = m
let m = vecmin(v(xdut.xopen.xebp.xhold.g)) - ut4
let w_exp_bp_bias = m
let m = vecmin(v(xdut.xopen.xelp.xhold.d) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_tune = m
let m = vecmin(v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_shunt = m
let m = vecmin(v(vdd) - v(xdut.xopen.xelp.xhold.d)) - ut4
let w_exp_lp_feed = m
let m = vecmin(v(xdut.xopen.xelp.xhold.g)) - ut4
let w_exp_lp_bias = m
let m = vecmin(v(xdut.xopen.xbp.qp) - v(xdut.xopen.xbp.sp)) - ut4
let w_bp_in_p = m
let m = vecmin(v(xdut.xopen.xbp.qn) - v(xdut.xopen.xbp.sn)) - ut4
let w_bp_in_n = m
let m = vecmin(v(xdut.xopen.xlp.qp) - v(xdut.xopen.xlp.sp)) - ut4
let w_lp_in_p = m
let m = vecmin(v(xdut.xopen.xlp.qn) - v(xdut.xopen.xlp.sn)) - ut4
let w_lp_in_n = m
let m = vecmin(v(xdut.xopen.xfbp.q) - v(xdut.xopen.xfbp.s)) - ut4
let w_fb_out_p = m
let m = vecmin(v(xdut.xopen.xfbn.q) - v(xdut.xopen.xfbn.s)) - ut4
let w_fb_out_n = m
let m = vecmin(v(xdut.xopen.xebp.qp) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_p = m
let m = vecmin(v(xdut.xopen.xebp.qn) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_n = m
let m = vecmin(v(xdut.xopen.xelp.qp) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_p = m
let m = vecmin(v(xdut.xopen.xelp.qn) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_n = m
let m = vecmin(v(xdut.xopen.xsplit.qa) - v(xdut.xopen.xsplit.sa)) - ut4
let w_geo_out = m
let m = vecmin(v(xdut.xopen.x1p) - v(xdut.xopen.xcm.k1p)) - ut4
let w_cmfb_sink_1p = m
let m = vecmin(v(xdut.xopen.xcm.q1p) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_1p = m
let m = vecmin(v(xdut.xopen.x1n) - v(xdut.xopen.xcm.k1n)) - ut4
let w_cmfb_sink_1n = m
let m = vecmin(v(xdut.xopen.xcm.q1n) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_1n = m
let m = vecmin(v(xdut.xopen.x2p) - v(xdut.xopen.xcm.k2p)) - ut4
let w_cmfb_sink_2p = m
let m = vecmin(v(xdut.xopen.xcm.q2p) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_2p = m
let m = vecmin(v(xdut.xopen.x2n) - v(xdut.xopen.xcm.k2n)) - ut4
let w_cmfb_sink_2n = m
let m = vecmin(v(xdut.xopen.xcm.q2n) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_2n = m
let m = vecmin(v(vdd) - v(xdut.xopen.x1p)) - ut4
let w_charge_x1p = m
let m = vecmin(v(vdd) - v(xdut.xopen.x1n)) - ut4
let w_charge_x1n = m
let m = vecmin(v(vdd) - v(xdut.xopen.x2p)) - ut4
let w_charge_x2p = m
let m = vecmin(v(vdd) - v(xdut.xopen.x2n)) - ut4
let w_charge_x2n = m
let m = vecmin(v(xdut.xopen.x1p) - v(xdut.xopen.kp)) - ut4
let w_self_p = m
let m = vecmin(v(xdut.xopen.x1n) - v(xdut.xopen.kn)) - ut4
let w_self_n = m
let m = vecmin(v(iin) - v(xdut.xopen.xsplit.s)) - ut4
let w_compressor_p = m
let m = vecmin(v(xdut.xopen.xsplit.nin) - v(xdut.xopen.xsplit.s)) - ut4
let w_compressor_n = m
let m = vecmin(v(iin) - v(xdut.vinp)) - ut4
let w_ora_p = m
let m = vecmin(v(xdut.xopen.xsplit.nin) - v(xdut.vinn)) - ut4
let w_ora_n = m
let m = vecmin(v(xdut.vinp) - v(xdut.xopen.xsplit.ik)) - ut4
let w_ora_sink_p = m
let m = vecmin(v(xdut.vinn) - v(xdut.xopen.xsplit.nk)) - ut4
let w_ora_sink_n = m
let m = vecmin(v(ibp) - v(xdut.xopen.bpk)) - ut4
let w_bp_sink = m
let m = vecmin(v(vdd) - v(ibp)) - ut4
let w_bp_source = m
let m = vecmin(v(vdd) - v(vlpp)) - ut4
let w_lp_out_p = m
let m = vecmin(v(vdd) - v(vlpn)) - ut4
let w_lp_out_n = m

* code 0, 30kHz tone
alter ec0 gain = 0
alter ec1 gain = 0
alter ec2 gain = 0
alter ec3 gain = 0
alter ec4 gain = 0
alter ec5 gain = 0
alter @iin[sin] = [ 0 2u 30k 0 0 0 ]
tran 0.2u 400u 380u
let ut4 = 4 * 8.617e-5 * (vecmax(v(tsense)) + 273.15)
let m = vecmin(v(xdut.xopen.xsplit.xhold.d) - v(xdut.xopen.xsplit.s)) - ut4
let w_split_hold_tune = (tran1.w_split_hold_tune + m - abs(tran1.w_split_hold_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.s)) - ut4
let w_split_hold_shunt = (tran1.w_split_hold_shunt + m - abs(tran1.w_split_hold_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xsplit.xhold.d)) - ut4
let w_split_hold_feed = (tran1.w_split_hold_feed + m - abs(tran1.w_split_hold_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.xhold.g)) - ut4
let w_split_hold_bias = (tran1.w_split_hold_bias + m - abs(tran1.w_split_hold_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.xgeo.d) - v(xdut.xopen.xsplit.sa)) - ut4
let w_split_geo_tune = (tran1.w_split_geo_tune + m - abs(tran1.w_split_geo_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.sa)) - ut4
let w_split_geo_shunt = (tran1.w_split_geo_shunt + m - abs(tran1.w_split_geo_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xsplit.xgeo.d)) - ut4
let w_split_geo_feed = (tran1.w_split_geo_feed + m - abs(tran1.w_split_geo_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.xgeo.g)) - ut4
let w_split_geo_bias = (tran1.w_split_geo_bias + m - abs(tran1.w_split_geo_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdp.d) - v(xdut.xopen.xbp.sp)) - ut4
let w_bp_p_tune = (tran1.w_bp_p_tune + m - abs(tran1.w_bp_p_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.sp)) - ut4
let w_bp_p_shunt = (tran1.w_bp_p_shunt + m - abs(tran1.w_bp_p_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xbp.xholdp.d)) - ut4
let w_bp_p_feed = (tran1.w_bp_p_feed + m - abs(tran1.w_bp_p_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdp.g)) - ut4
let w_bp_p_bias = (tran1.w_bp_p_bias + m - abs(tran1.w_bp_p_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdn.d) - v(xdut.xopen.xbp.sn)) - ut4
let w_bp_n_tune = (tran1.w_bp_n_tune + m - abs(tran1.w_bp_n_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.sn)) - ut4
let w_bp_n_shunt = (tran1.w_bp_n_shunt + m - abs(tran1.w_bp_n_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xbp.xholdn.d)) - ut4
let w_bp_n_feed = (tran1.w_bp_n_feed + m - abs(tran1.w_bp_n_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdn.g)) - ut4
let w_bp_n_bias = (tran1.w_bp_n_bias + m - abs(tran1.w_bp_n_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdp.d) - v(xdut.xopen.xlp.sp)) - ut4
let w_lp_p_tune = (tran1.w_lp_p_tune + m - abs(tran1.w_lp_p_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.sp)) - ut4
let w_lp_p_shunt = (tran1.w_lp_p_shunt + m - abs(tran1.w_lp_p_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xlp.xholdp.d)) - ut4
let w_lp_p_feed = (tran1.w_lp_p_feed + m - abs(tran1.w_lp_p_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdp.g)) - ut4
let w_lp_p_bias = (tran1.w_lp_p_bias + m - abs(tran1.w_lp_p_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdn.d) - v(xdut.xopen.xlp.sn)) - ut4
let w_lp_n_tune = (tran1.w_lp_n_tune + m - abs(tran1.w_lp_n_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.sn)) - ut4
let w_lp_n_shunt = (tran1.w_lp_n_shunt + m - abs(tran1.w_lp_n_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xlp.xholdn.d)) - ut4
let w_lp_n_feed = (tran1.w_lp_n_feed + m - abs(tran1.w_lp_n_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdn.g)) - ut4
let w_lp_n_bias = (tran1.w_lp_n_bias + m - abs(tran1.w_lp_n_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.xhold.d) - v(xdut.xopen.xfbp.s)) - ut4
let w_fb_p_tune = (tran1.w_fb_p_tune + m - abs(tran1.w_fb_p_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.s)) - ut4
let w_fb_p_shunt = (tran1.w_fb_p_shunt + m - abs(tran1.w_fb_p_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xfbp.xhold.d)) - ut4
let w_fb_p_feed = (tran1.w_fb_p_feed + m - abs(tran1.w_fb_p_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.xhold.g)) - ut4
let w_fb_p_bias = (tran1.w_fb_p_bias + m - abs(tran1.w_fb_p_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.xhold.d) - v(xdut.xopen.xfbn.s)) - ut4
let w_fb_n_tune = (tran1.w_fb_n_tune + m - abs(tran1.w_fb_n_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.s)) - ut4
let w_fb_n_shunt = (tran1.w_fb_n_shunt + m - abs(tran1.w_fb_n_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xfbn.xhold.d)) - ut4
let w_fb_n_feed = (tran1.w_fb_n_feed + m - abs(tran1.w_fb_n_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.xhold.g)) - ut4
let w_fb_n_bias = (tran1.w_fb_n_bias + m - abs(tran1.w_fb_n_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.xhold.d) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_tune = (tran1.w_cmfb_tune + m - abs(tran1.w_cmfb_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_shunt = (tran1.w_cmfb_shunt + m - abs(tran1.w_cmfb_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xcm.xhold.d)) - ut4
let w_cmfb_feed = (tran1.w_cmfb_feed + m - abs(tran1.w_cmfb_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.xhold.g)) - ut4
let w_cmfb_bias = (tran1.w_cmfb_bias + m - abs(tran1.w_cmfb_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.xhold.d) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_tune = (tran1.w_exp_bp_tune + m - abs(tran1.w_exp_bp_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_shunt = (tran1.w_exp_bp_shunt + m - abs(tran1.w_exp_bp_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xebp.xhold.d)) - ut4
let w_exp_bp_feed = (tran1.w_exp_bp_feed + m - abs(tran1.w_exp_bp_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.xhold.g)) - ut4
let w_exp_bp_bias = (tran1.w_exp_bp_bias + m - abs(tran1.w_exp_bp_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.xhold.d) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_tune = (tran1.w_exp_lp_tune + m - abs(tran1.w_exp_lp_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_shunt = (tran1.w_exp_lp_shunt + m - abs(tran1.w_exp_lp_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xelp.xhold.d)) - ut4
let w_exp_lp_feed = (tran1.w_exp_lp_feed + m - abs(tran1.w_exp_lp_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.xhold.g)) - ut4
let w_exp_lp_bias = (tran1.w_exp_lp_bias + m - abs(tran1.w_exp_lp_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.qp) - v(xdut.xopen.xbp.sp)) - ut4
let w_bp_in_p = (tran1.w_bp_in_p + m - abs(tran1.w_bp_in_p - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.qn) - v(xdut.xopen.xbp.sn)) - ut4
let w_bp_in_n = (tran1.w_bp_in_n + m - abs(tran1.w_bp_in_n - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.qp) - v(xdut.xopen.xlp.sp)) - ut4
let w_lp_in_p = (tran1.w_lp_in_p + m - abs(tran1.w_lp_in_p - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.qn) - v(xdut.xopen.xlp.sn)) - ut4
let w_lp_in_n = (tran1.w_lp_in_n + m - abs(tran1.w_lp_in_n - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.q) - v(xdut.xopen.xfbp.s)) - ut4
let w_fb_out_p = (tran1.w_fb_out_p + m - abs(tran1.w_fb_out_p - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.q) - v(xdut.xopen.xfbn.s)) - ut4
let w_fb_out_n = (tran1.w_fb_out_n + m - abs(tran1.w_fb_out_n - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.qp) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_p = (tran1.w_exp_bp_p + m - abs(tran1.w_exp_bp_p - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.qn) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_n = (tran1.w_exp_bp_n + m - abs(tran1.w_exp_bp_n - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.qp) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_p = (tran1.w_exp_lp_p + m - abs(tran1.w_exp_lp_p - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.qn) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_n = (tran1.w_exp_lp_n + m - abs(tran1.w_exp_lp_n - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.qa) - v(xdut.xopen.xsplit.sa)) - ut4
let w_geo_out = (tran1.w_geo_out + m - abs(tran1.w_geo_out - m)) / 2
let m = vecmin(v(xdut.xopen.x1p) - v(xdut.xopen.xcm.k1p)) - ut4
let w_cmfb_sink_1p = (tran1.w_cmfb_sink_1p + m - abs(tran1.w_cmfb_sink_1p - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q1p) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_1p = (tran1.w_cmfb_out_1p + m - abs(tran1.w_cmfb_out_1p - m)) / 2
let m = vecmin(v(xdut.xopen.x1n) - v(xdut.xopen.xcm.k1n)) - ut4
let w_cmfb_sink_1n = (tran1.w_cmfb_sink_1n + m - abs(tran1.w_cmfb_sink_1n - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q1n) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_1n = (tran1.w_cmfb_out_1n + m - abs(tran1.w_cmfb_out_1n - m)) / 2
let m = vecmin(v(xdut.xopen.x2p) - v(xdut.xopen.xcm.k2p)) - ut4
let w_cmfb_sink_2p = (tran1.w_cmfb_sink_2p + m - abs(tran1.w_cmfb_sink_2p - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q2p) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_2p = (tran1.w_cmfb_out_2p + m - abs(tran1.w_cmfb_out_2p - m)) / 2
let m = vecmin(v(xdut.xopen.x2n) - v(xdut.xopen.xcm.k2n)) - ut4
let w_cmfb_sink_2n = (tran1.w_cmfb_sink_2n + m - abs(tran1.w_cmfb_sink_2n - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q2n) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_2n = (tran1.w_cmfb_out_2n + m - abs(tran1.w_cmfb_out_2n - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x1p)) - ut4
let w_charge_x1p = (tran1.w_charge_x1p + m - abs(tran1.w_charge_x1p - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x1n)) - ut4
let w_charge_x1n = (tran1.w_charge_x1n + m - abs(tran1.w_charge_x1n - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x2p)) - ut4
let w_charge_x2p = (tran1.w_charge_x2p + m - abs(tran1.w_charge_x2p - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x2n)) - ut4
let w_charge_x2n = (tran1.w_charge_x2n + m - abs(tran1.w_charge_x2n - m)) / 2
let m = vecmin(v(xdut.xopen.x1p) - v(xdut.xopen.kp)) - ut4
let w_self_p = (tran1.w_self_p + m - abs(tran1.w_self_p - m)) / 2
let m = vecmin(v(xdut.xopen.x1n) - v(xdut.xopen.kn)) - ut4
let w_self_n = (tran1.w_self_n + m - abs(tran1.w_self_n - m)) / 2
let m = vecmin(v(iin) - v(xdut.xopen.xsplit.s)) - ut4
let w_compressor_p = (tran1.w_compressor_p + m - abs(tran1.w_compressor_p - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.nin) - v(xdut.xopen.xsplit.s)) - ut4
let w_compressor_n = (tran1.w_compressor_n + m - abs(tran1.w_compressor_n - m)) / 2
let m = vecmin(v(iin) - v(xdut.vinp)) - ut4
let w_ora_p = (tran1.w_ora_p + m - abs(tran1.w_ora_p - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.nin) - v(xdut.vinn)) - ut4
let w_ora_n = (tran1.w_ora_n + m - abs(tran1.w_ora_n - m)) / 2
let m = vecmin(v(xdut.vinp) - v(xdut.xopen.xsplit.ik)) - ut4
let w_ora_sink_p = (tran1.w_ora_sink_p + m - abs(tran1.w_ora_sink_p - m)) / 2
let m = vecmin(v(xdut.vinn) - v(xdut.xopen.xsplit.nk)) - ut4
let w_ora_sink_n = (tran1.w_ora_sink_n + m - abs(tran1.w_ora_sink_n - m)) / 2
let m = vecmin(v(ibp) - v(xdut.xopen.bpk)) - ut4
let w_bp_sink = (tran1.w_bp_sink + m - abs(tran1.w_bp_sink - m)) / 2
let m = vecmin(v(vdd) - v(ibp)) - ut4
let w_bp_source = (tran1.w_bp_source + m - abs(tran1.w_bp_source - m)) / 2
let m = vecmin(v(vdd) - v(vlpp)) - ut4
let w_lp_out_p = (tran1.w_lp_out_p + m - abs(tran1.w_lp_out_p - m)) / 2
let m = vecmin(v(vdd) - v(vlpn)) - ut4
let w_lp_out_n = (tran1.w_lp_out_n + m - abs(tran1.w_lp_out_n - m)) / 2

* code 63, 42kHz tone
alter ec0 gain = 1
alter ec1 gain = 1
alter ec2 gain = 1
alter ec3 gain = 1
alter ec4 gain = 1
alter ec5 gain = 1
alter @iin[sin] = [ 0 2u 42k 0 0 0 ]
tran 0.2u 400u 380u
let ut4 = 4 * 8.617e-5 * (vecmax(v(tsense)) + 273.15)
let m = vecmin(v(xdut.xopen.xsplit.xhold.d) - v(xdut.xopen.xsplit.s)) - ut4
let w_split_hold_tune = (tran2.w_split_hold_tune + m - abs(tran2.w_split_hold_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.s)) - ut4
let w_split_hold_shunt = (tran2.w_split_hold_shunt + m - abs(tran2.w_split_hold_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xsplit.xhold.d)) - ut4
let w_split_hold_feed = (tran2.w_split_hold_feed + m - abs(tran2.w_split_hold_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.xhold.g)) - ut4
let w_split_hold_bias = (tran2.w_split_hold_bias + m - abs(tran2.w_split_hold_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.xgeo.d) - v(xdut.xopen.xsplit.sa)) - ut4
let w_split_geo_tune = (tran2.w_split_geo_tune + m - abs(tran2.w_split_geo_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.sa)) - ut4
let w_split_geo_shunt = (tran2.w_split_geo_shunt + m - abs(tran2.w_split_geo_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xsplit.xgeo.d)) - ut4
let w_split_geo_feed = (tran2.w_split_geo_feed + m - abs(tran2.w_split_geo_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.xgeo.g)) - ut4
let w_split_geo_bias = (tran2.w_split_geo_bias + m - abs(tran2.w_split_geo_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdp.d) - v(xdut.xopen.xbp.sp)) - ut4
let w_bp_p_tune = (tran2.w_bp_p_tune + m - abs(tran2.w_bp_p_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.sp)) - ut4
let w_bp_p_shunt = (tran2.w_bp_p_shunt + m - abs(tran2.w_bp_p_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xbp.xholdp.d)) - ut4
let w_bp_p_feed = (tran2.w_bp_p_feed + m - abs(tran2.w_bp_p_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdp.g)) - ut4
let w_bp_p_bias = (tran2.w_bp_p_bias + m - abs(tran2.w_bp_p_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdn.d) - v(xdut.xopen.xbp.sn)) - ut4
let w_bp_n_tune = (tran2.w_bp_n_tune + m - abs(tran2.w_bp_n_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.sn)) - ut4
let w_bp_n_shunt = (tran2.w_bp_n_shunt + m - abs(tran2.w_bp_n_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xbp.xholdn.d)) - ut4
let w_bp_n_feed = (tran2.w_bp_n_feed + m - abs(tran2.w_bp_n_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdn.g)) - ut4
let w_bp_n_bias = (tran2.w_bp_n_bias + m - abs(tran2.w_bp_n_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdp.d) - v(xdut.xopen.xlp.sp)) - ut4
let w_lp_p_tune = (tran2.w_lp_p_tune + m - abs(tran2.w_lp_p_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.sp)) - ut4
let w_lp_p_shunt = (tran2.w_lp_p_shunt + m - abs(tran2.w_lp_p_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xlp.xholdp.d)) - ut4
let w_lp_p_feed = (tran2.w_lp_p_feed + m - abs(tran2.w_lp_p_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdp.g)) - ut4
let w_lp_p_bias = (tran2.w_lp_p_bias + m - abs(tran2.w_lp_p_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdn.d) - v(xdut.xopen.xlp.sn)) - ut4
let w_lp_n_tune = (tran2.w_lp_n_tune + m - abs(tran2.w_lp_n_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.sn)) - ut4
let w_lp_n_shunt = (tran2.w_lp_n_shunt + m - abs(tran2.w_lp_n_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xlp.xholdn.d)) - ut4
let w_lp_n_feed = (tran2.w_lp_n_feed + m - abs(tran2.w_lp_n_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdn.g)) - ut4
let w_lp_n_bias = (tran2.w_lp_n_bias + m - abs(tran2.w_lp_n_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.xhold.d) - v(xdut.xopen.xfbp.s)) - ut4
let w_fb_p_tune = (tran2.w_fb_p_tune + m - abs(tran2.w_fb_p_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.s)) - ut4
let w_fb_p_shunt = (tran2.w_fb_p_shunt + m - abs(tran2.w_fb_p_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xfbp.xhold.d)) - ut4
let w_fb_p_feed = (tran2.w_fb_p_feed + m - abs(tran2.w_fb_p_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.xhold.g)) - ut4
let w_fb_p_bias = (tran2.w_fb_p_bias + m - abs(tran2.w_fb_p_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.xhold.d) - v(xdut.xopen.xfbn.s)) - ut4
let w_fb_n_tune = (tran2.w_fb_n_tune + m - abs(tran2.w_fb_n_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.s)) - ut4
let w_fb_n_shunt = (tran2.w_fb_n_shunt + m - abs(tran2.w_fb_n_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xfbn.xhold.d)) - ut4
let w_fb_n_feed = (tran2.w_fb_n_feed + m - abs(tran2.w_fb_n_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.xhold.g)) - ut4
let w_fb_n_bias = (tran2.w_fb_n_bias + m - abs(tran2.w_fb_n_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.xhold.d) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_tune = (tran2.w_cmfb_tune + m - abs(tran2.w_cmfb_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_shunt = (tran2.w_cmfb_shunt + m - abs(tran2.w_cmfb_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xcm.xhold.d)) - ut4
let w_cmfb_feed = (tran2.w_cmfb_feed + m - abs(tran2.w_cmfb_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.xhold.g)) - ut4
let w_cmfb_bias = (tran2.w_cmfb_bias + m - abs(tran2.w_cmfb_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.xhold.d) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_tune = (tran2.w_exp_bp_tune + m - abs(tran2.w_exp_bp_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_shunt = (tran2.w_exp_bp_shunt + m - abs(tran2.w_exp_bp_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xebp.xhold.d)) - ut4
let w_exp_bp_feed = (tran2.w_exp_bp_feed + m - abs(tran2.w_exp_bp_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.xhold.g)) - ut4
let w_exp_bp_bias = (tran2.w_exp_bp_bias + m - abs(tran2.w_exp_bp_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.xhold.d) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_tune = (tran2.w_exp_lp_tune + m - abs(tran2.w_exp_lp_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_shunt = (tran2.w_exp_lp_shunt + m - abs(tran2.w_exp_lp_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xelp.xhold.d)) - ut4
let w_exp_lp_feed = (tran2.w_exp_lp_feed + m - abs(tran2.w_exp_lp_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.xhold.g)) - ut4
let w_exp_lp_bias = (tran2.w_exp_lp_bias + m - abs(tran2.w_exp_lp_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.qp) - v(xdut.xopen.xbp.sp)) - ut4
let w_bp_in_p = (tran2.w_bp_in_p + m - abs(tran2.w_bp_in_p - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.qn) - v(xdut.xopen.xbp.sn)) - ut4
let w_bp_in_n = (tran2.w_bp_in_n + m - abs(tran2.w_bp_in_n - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.qp) - v(xdut.xopen.xlp.sp)) - ut4
let w_lp_in_p = (tran2.w_lp_in_p + m - abs(tran2.w_lp_in_p - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.qn) - v(xdut.xopen.xlp.sn)) - ut4
let w_lp_in_n = (tran2.w_lp_in_n + m - abs(tran2.w_lp_in_n - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.q) - v(xdut.xopen.xfbp.s)) - ut4
let w_fb_out_p = (tran2.w_fb_out_p + m - abs(tran2.w_fb_out_p - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.q) - v(xdut.xopen.xfbn.s)) - ut4
let w_fb_out_n = (tran2.w_fb_out_n + m - abs(tran2.w_fb_out_n - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.qp) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_p = (tran2.w_exp_bp_p + m - abs(tran2.w_exp_bp_p - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.qn) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_n = (tran2.w_exp_bp_n + m - abs(tran2.w_exp_bp_n - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.qp) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_p = (tran2.w_exp_lp_p + m - abs(tran2.w_exp_lp_p - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.qn) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_n = (tran2.w_exp_lp_n + m - abs(tran2.w_exp_lp_n - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.qa) - v(xdut.xopen.xsplit.sa)) - ut4
let w_geo_out = (tran2.w_geo_out + m - abs(tran2.w_geo_out - m)) / 2
let m = vecmin(v(xdut.xopen.x1p) - v(xdut.xopen.xcm.k1p)) - ut4
let w_cmfb_sink_1p = (tran2.w_cmfb_sink_1p + m - abs(tran2.w_cmfb_sink_1p - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q1p) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_1p = (tran2.w_cmfb_out_1p + m - abs(tran2.w_cmfb_out_1p - m)) / 2
let m = vecmin(v(xdut.xopen.x1n) - v(xdut.xopen.xcm.k1n)) - ut4
let w_cmfb_sink_1n = (tran2.w_cmfb_sink_1n + m - abs(tran2.w_cmfb_sink_1n - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q1n) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_1n = (tran2.w_cmfb_out_1n + m - abs(tran2.w_cmfb_out_1n - m)) / 2
let m = vecmin(v(xdut.xopen.x2p) - v(xdut.xopen.xcm.k2p)) - ut4
let w_cmfb_sink_2p = (tran2.w_cmfb_sink_2p + m - abs(tran2.w_cmfb_sink_2p - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q2p) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_2p = (tran2.w_cmfb_out_2p + m - abs(tran2.w_cmfb_out_2p - m)) / 2
let m = vecmin(v(xdut.xopen.x2n) - v(xdut.xopen.xcm.k2n)) - ut4
let w_cmfb_sink_2n = (tran2.w_cmfb_sink_2n + m - abs(tran2.w_cmfb_sink_2n - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q2n) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_2n = (tran2.w_cmfb_out_2n + m - abs(tran2.w_cmfb_out_2n - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x1p)) - ut4
let w_charge_x1p = (tran2.w_charge_x1p + m - abs(tran2.w_charge_x1p - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x1n)) - ut4
let w_charge_x1n = (tran2.w_charge_x1n + m - abs(tran2.w_charge_x1n - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x2p)) - ut4
let w_charge_x2p = (tran2.w_charge_x2p + m - abs(tran2.w_charge_x2p - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x2n)) - ut4
let w_charge_x2n = (tran2.w_charge_x2n + m - abs(tran2.w_charge_x2n - m)) / 2
let m = vecmin(v(xdut.xopen.x1p) - v(xdut.xopen.kp)) - ut4
let w_self_p = (tran2.w_self_p + m - abs(tran2.w_self_p - m)) / 2
let m = vecmin(v(xdut.xopen.x1n) - v(xdut.xopen.kn)) - ut4
let w_self_n = (tran2.w_self_n + m - abs(tran2.w_self_n - m)) / 2
let m = vecmin(v(iin) - v(xdut.xopen.xsplit.s)) - ut4
let w_compressor_p = (tran2.w_compressor_p + m - abs(tran2.w_compressor_p - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.nin) - v(xdut.xopen.xsplit.s)) - ut4
let w_compressor_n = (tran2.w_compressor_n + m - abs(tran2.w_compressor_n - m)) / 2
let m = vecmin(v(iin) - v(xdut.vinp)) - ut4
let w_ora_p = (tran2.w_ora_p + m - abs(tran2.w_ora_p - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.nin) - v(xdut.vinn)) - ut4
let w_ora_n = (tran2.w_ora_n + m - abs(tran2.w_ora_n - m)) / 2
let m = vecmin(v(xdut.vinp) - v(xdut.xopen.xsplit.ik)) - ut4
let w_ora_sink_p = (tran2.w_ora_sink_p + m - abs(tran2.w_ora_sink_p - m)) / 2
let m = vecmin(v(xdut.vinn) - v(xdut.xopen.xsplit.nk)) - ut4
let w_ora_sink_n = (tran2.w_ora_sink_n + m - abs(tran2.w_ora_sink_n - m)) / 2
let m = vecmin(v(ibp) - v(xdut.xopen.bpk)) - ut4
let w_bp_sink = (tran2.w_bp_sink + m - abs(tran2.w_bp_sink - m)) / 2
let m = vecmin(v(vdd) - v(ibp)) - ut4
let w_bp_source = (tran2.w_bp_source + m - abs(tran2.w_bp_source - m)) / 2
let m = vecmin(v(vdd) - v(vlpp)) - ut4
let w_lp_out_p = (tran2.w_lp_out_p + m - abs(tran2.w_lp_out_p - m)) / 2
let m = vecmin(v(vdd) - v(vlpn)) - ut4
let w_lp_out_n = (tran2.w_lp_out_n + m - abs(tran2.w_lp_out_n - m)) / 2

* code 63, 30kHz tone
alter ec0 gain = 1
alter ec1 gain = 1
alter ec2 gain = 1
alter ec3 gain = 1
alter ec4 gain = 1
alter ec5 gain = 1
alter @iin[sin] = [ 0 2u 30k 0 0 0 ]
tran 0.2u 400u 380u
let ut4 = 4 * 8.617e-5 * (vecmax(v(tsense)) + 273.15)
let m = vecmin(v(xdut.xopen.xsplit.xhold.d) - v(xdut.xopen.xsplit.s)) - ut4
let w_split_hold_tune = (tran3.w_split_hold_tune + m - abs(tran3.w_split_hold_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.s)) - ut4
let w_split_hold_shunt = (tran3.w_split_hold_shunt + m - abs(tran3.w_split_hold_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xsplit.xhold.d)) - ut4
let w_split_hold_feed = (tran3.w_split_hold_feed + m - abs(tran3.w_split_hold_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.xhold.g)) - ut4
let w_split_hold_bias = (tran3.w_split_hold_bias + m - abs(tran3.w_split_hold_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.xgeo.d) - v(xdut.xopen.xsplit.sa)) - ut4
let w_split_geo_tune = (tran3.w_split_geo_tune + m - abs(tran3.w_split_geo_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.sa)) - ut4
let w_split_geo_shunt = (tran3.w_split_geo_shunt + m - abs(tran3.w_split_geo_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xsplit.xgeo.d)) - ut4
let w_split_geo_feed = (tran3.w_split_geo_feed + m - abs(tran3.w_split_geo_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.xgeo.g)) - ut4
let w_split_geo_bias = (tran3.w_split_geo_bias + m - abs(tran3.w_split_geo_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdp.d) - v(xdut.xopen.xbp.sp)) - ut4
let w_bp_p_tune = (tran3.w_bp_p_tune + m - abs(tran3.w_bp_p_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.sp)) - ut4
let w_bp_p_shunt = (tran3.w_bp_p_shunt + m - abs(tran3.w_bp_p_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xbp.xholdp.d)) - ut4
let w_bp_p_feed = (tran3.w_bp_p_feed + m - abs(tran3.w_bp_p_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdp.g)) - ut4
let w_bp_p_bias = (tran3.w_bp_p_bias + m - abs(tran3.w_bp_p_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdn.d) - v(xdut.xopen.xbp.sn)) - ut4
let w_bp_n_tune = (tran3.w_bp_n_tune + m - abs(tran3.w_bp_n_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.sn)) - ut4
let w_bp_n_shunt = (tran3.w_bp_n_shunt + m - abs(tran3.w_bp_n_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xbp.xholdn.d)) - ut4
let w_bp_n_feed = (tran3.w_bp_n_feed + m - abs(tran3.w_bp_n_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.xholdn.g)) - ut4
let w_bp_n_bias = (tran3.w_bp_n_bias + m - abs(tran3.w_bp_n_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdp.d) - v(xdut.xopen.xlp.sp)) - ut4
let w_lp_p_tune = (tran3.w_lp_p_tune + m - abs(tran3.w_lp_p_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.sp)) - ut4
let w_lp_p_shunt = (tran3.w_lp_p_shunt + m - abs(tran3.w_lp_p_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xlp.xholdp.d)) - ut4
let w_lp_p_feed = (tran3.w_lp_p_feed + m - abs(tran3.w_lp_p_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdp.g)) - ut4
let w_lp_p_bias = (tran3.w_lp_p_bias + m - abs(tran3.w_lp_p_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdn.d) - v(xdut.xopen.xlp.sn)) - ut4
let w_lp_n_tune = (tran3.w_lp_n_tune + m - abs(tran3.w_lp_n_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.sn)) - ut4
let w_lp_n_shunt = (tran3.w_lp_n_shunt + m - abs(tran3.w_lp_n_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xlp.xholdn.d)) - ut4
let w_lp_n_feed = (tran3.w_lp_n_feed + m - abs(tran3.w_lp_n_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.xholdn.g)) - ut4
let w_lp_n_bias = (tran3.w_lp_n_bias + m - abs(tran3.w_lp_n_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.xhold.d) - v(xdut.xopen.xfbp.s)) - ut4
let w_fb_p_tune = (tran3.w_fb_p_tune + m - abs(tran3.w_fb_p_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.s)) - ut4
let w_fb_p_shunt = (tran3.w_fb_p_shunt + m - abs(tran3.w_fb_p_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xfbp.xhold.d)) - ut4
let w_fb_p_feed = (tran3.w_fb_p_feed + m - abs(tran3.w_fb_p_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.xhold.g)) - ut4
let w_fb_p_bias = (tran3.w_fb_p_bias + m - abs(tran3.w_fb_p_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.xhold.d) - v(xdut.xopen.xfbn.s)) - ut4
let w_fb_n_tune = (tran3.w_fb_n_tune + m - abs(tran3.w_fb_n_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.s)) - ut4
let w_fb_n_shunt = (tran3.w_fb_n_shunt + m - abs(tran3.w_fb_n_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xfbn.xhold.d)) - ut4
let w_fb_n_feed = (tran3.w_fb_n_feed + m - abs(tran3.w_fb_n_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.xhold.g)) - ut4
let w_fb_n_bias = (tran3.w_fb_n_bias + m - abs(tran3.w_fb_n_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.xhold.d) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_tune = (tran3.w_cmfb_tune + m - abs(tran3.w_cmfb_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_shunt = (tran3.w_cmfb_shunt + m - abs(tran3.w_cmfb_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xcm.xhold.d)) - ut4
let w_cmfb_feed = (tran3.w_cmfb_feed + m - abs(tran3.w_cmfb_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.xhold.g)) - ut4
let w_cmfb_bias = (tran3.w_cmfb_bias + m - abs(tran3.w_cmfb_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.xhold.d) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_tune = (tran3.w_exp_bp_tune + m - abs(tran3.w_exp_bp_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_shunt = (tran3.w_exp_bp_shunt + m - abs(tran3.w_exp_bp_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xebp.xhold.d)) - ut4
let w_exp_bp_feed = (tran3.w_exp_bp_feed + m - abs(tran3.w_exp_bp_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.xhold.g)) - ut4
let w_exp_bp_bias = (tran3.w_exp_bp_bias + m - abs(tran3.w_exp_bp_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.xhold.d) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_tune = (tran3.w_exp_lp_tune + m - abs(tran3.w_exp_lp_tune - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_shunt = (tran3.w_exp_lp_shunt + m - abs(tran3.w_exp_lp_shunt - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.xelp.xhold.d)) - ut4
let w_exp_lp_feed = (tran3.w_exp_lp_feed + m - abs(tran3.w_exp_lp_feed - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.xhold.g)) - ut4
let w_exp_lp_bias = (tran3.w_exp_lp_bias + m - abs(tran3.w_exp_lp_bias - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.qp) - v(xdut.xopen.xbp.sp)) - ut4
let w_bp_in_p = (tran3.w_bp_in_p + m - abs(tran3.w_bp_in_p - m)) / 2
let m = vecmin(v(xdut.xopen.xbp.qn) - v(xdut.xopen.xbp.sn)) - ut4
let w_bp_in_n = (tran3.w_bp_in_n + m - abs(tran3.w_bp_in_n - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.qp) - v(xdut.xopen.xlp.sp)) - ut4
let w_lp_in_p = (tran3.w_lp_in_p + m - abs(tran3.w_lp_in_p - m)) / 2
let m = vecmin(v(xdut.xopen.xlp.qn) - v(xdut.xopen.xlp.sn)) - ut4
let w_lp_in_n = (tran3.w_lp_in_n + m - abs(tran3.w_lp_in_n - m)) / 2
let m = vecmin(v(xdut.xopen.xfbp.q) - v(xdut.xopen.xfbp.s)) - ut4
let w_fb_out_p = (tran3.w_fb_out_p + m - abs(tran3.w_fb_out_p - m)) / 2
let m = vecmin(v(xdut.xopen.xfbn.q) - v(xdut.xopen.xfbn.s)) - ut4
let w_fb_out_n = (tran3.w_fb_out_n + m - abs(tran3.w_fb_out_n - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.qp) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_p = (tran3.w_exp_bp_p + m - abs(tran3.w_exp_bp_p - m)) / 2
let m = vecmin(v(xdut.xopen.xebp.qn) - v(xdut.xopen.xebp.s)) - ut4
let w_exp_bp_n = (tran3.w_exp_bp_n + m - abs(tran3.w_exp_bp_n - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.qp) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_p = (tran3.w_exp_lp_p + m - abs(tran3.w_exp_lp_p - m)) / 2
let m = vecmin(v(xdut.xopen.xelp.qn) - v(xdut.xopen.xelp.s)) - ut4
let w_exp_lp_n = (tran3.w_exp_lp_n + m - abs(tran3.w_exp_lp_n - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.qa) - v(xdut.xopen.xsplit.sa)) - ut4
let w_geo_out = (tran3.w_geo_out + m - abs(tran3.w_geo_out - m)) / 2
let m = vecmin(v(xdut.xopen.x1p) - v(xdut.xopen.xcm.k1p)) - ut4
let w_cmfb_sink_1p = (tran3.w_cmfb_sink_1p + m - abs(tran3.w_cmfb_sink_1p - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q1p) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_1p = (tran3.w_cmfb_out_1p + m - abs(tran3.w_cmfb_out_1p - m)) / 2
let m = vecmin(v(xdut.xopen.x1n) - v(xdut.xopen.xcm.k1n)) - ut4
let w_cmfb_sink_1n = (tran3.w_cmfb_sink_1n + m - abs(tran3.w_cmfb_sink_1n - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q1n) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_1n = (tran3.w_cmfb_out_1n + m - abs(tran3.w_cmfb_out_1n - m)) / 2
let m = vecmin(v(xdut.xopen.x2p) - v(xdut.xopen.xcm.k2p)) - ut4
let w_cmfb_sink_2p = (tran3.w_cmfb_sink_2p + m - abs(tran3.w_cmfb_sink_2p - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q2p) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_2p = (tran3.w_cmfb_out_2p + m - abs(tran3.w_cmfb_out_2p - m)) / 2
let m = vecmin(v(xdut.xopen.x2n) - v(xdut.xopen.xcm.k2n)) - ut4
let w_cmfb_sink_2n = (tran3.w_cmfb_sink_2n + m - abs(tran3.w_cmfb_sink_2n - m)) / 2
let m = vecmin(v(xdut.xopen.xcm.q2n) - v(xdut.xopen.xcm.s)) - ut4
let w_cmfb_out_2n = (tran3.w_cmfb_out_2n + m - abs(tran3.w_cmfb_out_2n - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x1p)) - ut4
let w_charge_x1p = (tran3.w_charge_x1p + m - abs(tran3.w_charge_x1p - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x1n)) - ut4
let w_charge_x1n = (tran3.w_charge_x1n + m - abs(tran3.w_charge_x1n - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x2p)) - ut4
let w_charge_x2p = (tran3.w_charge_x2p + m - abs(tran3.w_charge_x2p - m)) / 2
let m = vecmin(v(vdd) - v(xdut.xopen.x2n)) - ut4
let w_charge_x2n = (tran3.w_charge_x2n + m - abs(tran3.w_charge_x2n - m)) / 2
let m = vecmin(v(xdut.xopen.x1p) - v(xdut.xopen.kp)) - ut4
let w_self_p = (tran3.w_self_p + m - abs(tran3.w_self_p - m)) / 2
let m = vecmin(v(xdut.xopen.x1n) - v(xdut.xopen.kn)) - ut4
let w_self_n = (tran3.w_self_n + m - abs(tran3.w_self_n - m)) / 2
let m = vecmin(v(iin) - v(xdut.xopen.xsplit.s)) - ut4
let w_compressor_p = (tran3.w_compressor_p + m - abs(tran3.w_compressor_p - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.nin) - v(xdut.xopen.xsplit.s)) - ut4
let w_compressor_n = (tran3.w_compressor_n + m - abs(tran3.w_compressor_n - m)) / 2
let m = vecmin(v(iin) - v(xdut.vinp)) - ut4
let w_ora_p = (tran3.w_ora_p + m - abs(tran3.w_ora_p - m)) / 2
let m = vecmin(v(xdut.xopen.xsplit.nin) - v(xdut.vinn)) - ut4
let w_ora_n = (tran3.w_ora_n + m - abs(tran3.w_ora_n - m)) / 2
let m = vecmin(v(xdut.vinp) - v(xdut.xopen.xsplit.ik)) - ut4
let w_ora_sink_p = (tran3.w_ora_sink_p + m - abs(tran3.w_ora_sink_p - m)) / 2
let m = vecmin(v(xdut.vinn) - v(xdut.xopen.xsplit.nk)) - ut4
let w_ora_sink_n = (tran3.w_ora_sink_n + m - abs(tran3.w_ora_sink_n - m)) / 2
let m = vecmin(v(ibp) - v(xdut.xopen.bpk)) - ut4
let w_bp_sink = (tran3.w_bp_sink + m - abs(tran3.w_bp_sink - m)) / 2
let m = vecmin(v(vdd) - v(ibp)) - ut4
let w_bp_source = (tran3.w_bp_source + m - abs(tran3.w_bp_source - m)) / 2
let m = vecmin(v(vdd) - v(vlpp)) - ut4
let w_lp_out_p = (tran3.w_lp_out_p + m - abs(tran3.w_lp_out_p - m)) / 2
let m = vecmin(v(vdd) - v(vlpn)) - ut4
let w_lp_out_n = (tran3.w_lp_out_n + m - abs(tran3.w_lp_out_n - m)) / 2

* least V_DS above 4 Ut per stack, over a settled period of every run
let mv = w_split_hold_tune * 1e3
echo "* stack split_hold_tune"
echo "margin_mv = $&mv"
let mv = w_split_hold_shunt * 1e3
echo "* stack split_hold_shunt"
echo "margin_mv = $&mv"
let mv = w_split_hold_feed * 1e3
echo "* stack split_hold_feed"
echo "margin_mv = $&mv"
let mv = w_split_hold_bias * 1e3
echo "* stack split_hold_bias"
echo "margin_mv = $&mv"
let mv = w_split_geo_tune * 1e3
echo "* stack split_geo_tune"
echo "margin_mv = $&mv"
let mv = w_split_geo_shunt * 1e3
echo "* stack split_geo_shunt"
echo "margin_mv = $&mv"
let mv = w_split_geo_feed * 1e3
echo "* stack split_geo_feed"
echo "margin_mv = $&mv"
let mv = w_split_geo_bias * 1e3
echo "* stack split_geo_bias"
echo "margin_mv = $&mv"
let mv = w_bp_p_tune * 1e3
echo "* stack bp_p_tune"
echo "margin_mv = $&mv"
let mv = w_bp_p_shunt * 1e3
echo "* stack bp_p_shunt"
echo "margin_mv = $&mv"
let mv = w_bp_p_feed * 1e3
echo "* stack bp_p_feed"
echo "margin_mv = $&mv"
let mv = w_bp_p_bias * 1e3
echo "* stack bp_p_bias"
echo "margin_mv = $&mv"
let mv = w_bp_n_tune * 1e3
echo "* stack bp_n_tune"
echo "margin_mv = $&mv"
let mv = w_bp_n_shunt * 1e3
echo "* stack bp_n_shunt"
echo "margin_mv = $&mv"
let mv = w_bp_n_feed * 1e3
echo "* stack bp_n_feed"
echo "margin_mv = $&mv"
let mv = w_bp_n_bias * 1e3
echo "* stack bp_n_bias"
echo "margin_mv = $&mv"
let mv = w_lp_p_tune * 1e3
echo "* stack lp_p_tune"
echo "margin_mv = $&mv"
let mv = w_lp_p_shunt * 1e3
echo "* stack lp_p_shunt"
echo "margin_mv = $&mv"
let mv = w_lp_p_feed * 1e3
echo "* stack lp_p_feed"
echo "margin_mv = $&mv"
let mv = w_lp_p_bias * 1e3
echo "* stack lp_p_bias"
echo "margin_mv = $&mv"
let mv = w_lp_n_tune * 1e3
echo "* stack lp_n_tune"
echo "margin_mv = $&mv"
let mv = w_lp_n_shunt * 1e3
echo "* stack lp_n_shunt"
echo "margin_mv = $&mv"
let mv = w_lp_n_feed * 1e3
echo "* stack lp_n_feed"
echo "margin_mv = $&mv"
let mv = w_lp_n_bias * 1e3
echo "* stack lp_n_bias"
echo "margin_mv = $&mv"
let mv = w_fb_p_tune * 1e3
echo "* stack fb_p_tune"
echo "margin_mv = $&mv"
let mv = w_fb_p_shunt * 1e3
echo "* stack fb_p_shunt"
echo "margin_mv = $&mv"
let mv = w_fb_p_feed * 1e3
echo "* stack fb_p_feed"
echo "margin_mv = $&mv"
let mv = w_fb_p_bias * 1e3
echo "* stack fb_p_bias"
echo "margin_mv = $&mv"
let mv = w_fb_n_tune * 1e3
echo "* stack fb_n_tune"
echo "margin_mv = $&mv"
let mv = w_fb_n_shunt * 1e3
echo "* stack fb_n_shunt"
echo "margin_mv = $&mv"
let mv = w_fb_n_feed * 1e3
echo "* stack fb_n_feed"
echo "margin_mv = $&mv"
let mv = w_fb_n_bias * 1e3
echo "* stack fb_n_bias"
echo "margin_mv = $&mv"
let mv = w_cmfb_tune * 1e3
echo "* stack cmfb_tune"
echo "margin_mv = $&mv"
let mv = w_cmfb_shunt * 1e3
echo "* stack cmfb_shunt"
echo "margin_mv = $&mv"
let mv = w_cmfb_feed * 1e3
echo "* stack cmfb_feed"
echo "margin_mv = $&mv"
let mv = w_cmfb_bias * 1e3
echo "* stack cmfb_bias"
echo "margin_mv = $&mv"
let mv = w_exp_bp_tune * 1e3
echo "* stack exp_bp_tune"
echo "margin_mv = $&mv"
let mv = w_exp_bp_shunt * 1e3
echo "* stack exp_bp_shunt"
echo "margin_mv = $&mv"
let mv = w_exp_bp_feed * 1e3
echo "* stack exp_bp_feed"
echo "margin_mv = $&mv"
let mv = w_exp_bp_bias * 1e3
echo "* stack exp_bp_bias"
echo "margin_mv = $&mv"
let mv = w_exp_lp_tune * 1e3
echo "* stack exp_lp_tune"
echo "margin_mv = $&mv"
let mv = w_exp_lp_shunt * 1e3
echo "* stack exp_lp_shunt"
echo "margin_mv = $&mv"
let mv = w_exp_lp_feed * 1e3
echo "* stack exp_lp_feed"
echo "margin_mv = $&mv"
let mv = w_exp_lp_bias * 1e3
echo "* stack exp_lp_bias"
echo "margin_mv = $&mv"
let mv = w_bp_in_p * 1e3
echo "* stack bp_in_p"
echo "margin_mv = $&mv"
let mv = w_bp_in_n * 1e3
echo "* stack bp_in_n"
echo "margin_mv = $&mv"
let mv = w_lp_in_p * 1e3
echo "* stack lp_in_p"
echo "margin_mv = $&mv"
let mv = w_lp_in_n * 1e3
echo "* stack lp_in_n"
echo "margin_mv = $&mv"
let mv = w_fb_out_p * 1e3
echo "* stack fb_out_p"
echo "margin_mv = $&mv"
let mv = w_fb_out_n * 1e3
echo "* stack fb_out_n"
echo "margin_mv = $&mv"
let mv = w_exp_bp_p * 1e3
echo "* stack exp_bp_p"
echo "margin_mv = $&mv"
let mv = w_exp_bp_n * 1e3
echo "* stack exp_bp_n"
echo "margin_mv = $&mv"
let mv = w_exp_lp_p * 1e3
echo "* stack exp_lp_p"
echo "margin_mv = $&mv"
let mv = w_exp_lp_n * 1e3
echo "* stack exp_lp_n"
echo "margin_mv = $&mv"
let mv = w_geo_out * 1e3
echo "* stack geo_out"
echo "margin_mv = $&mv"
let mv = w_cmfb_sink_1p * 1e3
echo "* stack cmfb_sink_1p"
echo "margin_mv = $&mv"
let mv = w_cmfb_out_1p * 1e3
echo "* stack cmfb_out_1p"
echo "margin_mv = $&mv"
let mv = w_cmfb_sink_1n * 1e3
echo "* stack cmfb_sink_1n"
echo "margin_mv = $&mv"
let mv = w_cmfb_out_1n * 1e3
echo "* stack cmfb_out_1n"
echo "margin_mv = $&mv"
let mv = w_cmfb_sink_2p * 1e3
echo "* stack cmfb_sink_2p"
echo "margin_mv = $&mv"
let mv = w_cmfb_out_2p * 1e3
echo "* stack cmfb_out_2p"
echo "margin_mv = $&mv"
let mv = w_cmfb_sink_2n * 1e3
echo "* stack cmfb_sink_2n"
echo "margin_mv = $&mv"
let mv = w_cmfb_out_2n * 1e3
echo "* stack cmfb_out_2n"
echo "margin_mv = $&mv"
let mv = w_charge_x1p * 1e3
echo "* stack charge_x1p"
echo "margin_mv = $&mv"
let mv = w_charge_x1n * 1e3
echo "* stack charge_x1n"
echo "margin_mv = $&mv"
let mv = w_charge_x2p * 1e3
echo "* stack charge_x2p"
echo "margin_mv = $&mv"
let mv = w_charge_x2n * 1e3
echo "* stack charge_x2n"
echo "margin_mv = $&mv"
let mv = w_self_p * 1e3
echo "* stack self_p"
echo "margin_mv = $&mv"
let mv = w_self_n * 1e3
echo "* stack self_n"
echo "margin_mv = $&mv"
let mv = w_compressor_p * 1e3
echo "* stack compressor_p"
echo "margin_mv = $&mv"
let mv = w_compressor_n * 1e3
echo "* stack compressor_n"
echo "margin_mv = $&mv"
let mv = w_ora_p * 1e3
echo "* stack ora_p"
echo "margin_mv = $&mv"
let mv = w_ora_n * 1e3
echo "* stack ora_n"
echo "margin_mv = $&mv"
let mv = w_ora_sink_p * 1e3
echo "* stack ora_sink_p"
echo "margin_mv = $&mv"
let mv = w_ora_sink_n * 1e3
echo "* stack ora_sink_n"
echo "margin_mv = $&mv"
let mv = w_bp_sink * 1e3
echo "* stack bp_sink"
echo "margin_mv = $&mv"
let mv = w_bp_source * 1e3
echo "* stack bp_source"
echo "margin_mv = $&mv"
let mv = w_lp_out_p * 1e3
echo "* stack lp_out_p"
echo "margin_mv = $&mv"
let mv = w_lp_out_n * 1e3
echo "* stack lp_out_n"
echo "margin_mv = $&mv"
.endc
.end
