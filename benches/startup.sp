filter_core start-up from a supply ramp
.include ../cells/filter_core.spice
.include ../cells/tune_dac.spice
.option method=gear reltol=1e-4
.param vdd=1.2

* supply and bench sources
Vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
Vmid mid 0 pwl(0 0 1u 0 11u {vdd/2})

* bias reference into the DAC, a Norton source of 1 uA behind 10 Mohm || 2 pF
Ibias 0 ibias pwl(0 0 1u 0 11u 1u)
Rbias ibias 0 10meg
Cbias ibias 0 2p

* DAC at code 31, its logic inputs held through 1 kohm and rising with the supply
Vhi hi 0 pwl(0 0 1u 0 11u {vdd})
Rc0 code0 hi 1k
Rc1 code1 hi 1k
Rc2 code2 hi 1k
Rc3 code3 hi 1k
Rc4 code4 hi 1k
Rc5 code5 0 1k
Rtrial trial 0 1k
Rtonep tone_p 0 1k
Rtonen tone_n 0 1k
Rcal cal_en 0 1k
Xdac ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en itun iref iin vdd vdd 0 tune_dac

* input, Norton source of 10 Mohm || 2 pF
Iin 0 iin dc 0
Rin iin 0 10meg
Cin iin 0 2p

* band-pass load
XRL ibp mid 0 rppd w=1u l=47.5u b=3
CL ibp mid 1p

Xdut iin ibp vlpp vlpn itun iref vdd 0 filter_core

.save v(vlpp) v(vlpn) v(ibp) @n.xdut.xopen.xebp.xmp.nsg13_lv_nmos[ids] @n.xdut.xopen.xebp.xmn.nsg13_lv_nmos[ids] @n.xdut.xopen.xelp.xmp.nsg13_lv_nmos[ids] @n.xdut.xopen.xelp.xmn.nsg13_lv_nmos[ids] @n.xdut.xopen.xsplit.xmcp.nsg13_lv_nmos[ids] @n.xdut.xopen.xsplit.xmcn.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 0.1u 400u

* settle time, the last exit from a 5% band about the rest current
let settle = 0
let i_x1p = @n.xdut.xopen.xebp.xmp.nsg13_lv_nmos[ids]
meas tran rest_x1p avg i_x1p from=380u to=400u
let e_x1p = abs(i_x1p / rest_x1p - 1) - 0.05
meas tran out_x1p when e_x1p=0 cross=last
let rest_x1p_na = rest_x1p * 1e9
echo "rest_x1p_na = $&rest_x1p_na"
let settle = max(settle, out_x1p)
let i_x1n = @n.xdut.xopen.xebp.xmn.nsg13_lv_nmos[ids]
meas tran rest_x1n avg i_x1n from=380u to=400u
let e_x1n = abs(i_x1n / rest_x1n - 1) - 0.05
meas tran out_x1n when e_x1n=0 cross=last
let rest_x1n_na = rest_x1n * 1e9
echo "rest_x1n_na = $&rest_x1n_na"
let settle = max(settle, out_x1n)
let i_x2p = @n.xdut.xopen.xelp.xmp.nsg13_lv_nmos[ids]
meas tran rest_x2p avg i_x2p from=380u to=400u
let e_x2p = abs(i_x2p / rest_x2p - 1) - 0.05
meas tran out_x2p when e_x2p=0 cross=last
let rest_x2p_na = rest_x2p * 1e9
echo "rest_x2p_na = $&rest_x2p_na"
let settle = max(settle, out_x2p)
let i_x2n = @n.xdut.xopen.xelp.xmn.nsg13_lv_nmos[ids]
meas tran rest_x2n avg i_x2n from=380u to=400u
let e_x2n = abs(i_x2n / rest_x2n - 1) - 0.05
meas tran out_x2n when e_x2n=0 cross=last
let rest_x2n_na = rest_x2n * 1e9
echo "rest_x2n_na = $&rest_x2n_na"
let settle = max(settle, out_x2n)
let i_inp = @n.xdut.xopen.xsplit.xmcp.nsg13_lv_nmos[ids]
meas tran rest_inp avg i_inp from=380u to=400u
let e_inp = abs(i_inp / rest_inp - 1) - 0.05
meas tran out_inp when e_inp=0 cross=last
let rest_inp_na = rest_inp * 1e9
echo "rest_inp_na = $&rest_inp_na"
let settle = max(settle, out_inp)
let i_inn = @n.xdut.xopen.xsplit.xmcn.nsg13_lv_nmos[ids]
meas tran rest_inn avg i_inn from=380u to=400u
let e_inn = abs(i_inn / rest_inn - 1) - 0.05
meas tran out_inn when e_inn=0 cross=last
let rest_inn_na = rest_inn * 1e9
echo "rest_inn_na = $&rest_inn_na"
let settle = max(settle, out_inn)
let settle_us = (settle - 1u) * 1e6
echo "settle_us = $&settle_us"
.endc
.end
