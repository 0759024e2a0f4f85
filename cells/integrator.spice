* Log-domain integrator, one differential input pair

* FVF whose tune device is cascoded from V_b, so that the tune device's V_DS moves with s as the
* output devices' V_DS does, and not with the follower gate that carries the output currents.
* cb is the dominant capacitor's far plate: vss, or a lead resistor to vss where the hold needs a zero.
.subckt fvf_cas vg s pbias nbias vb vdd vss cb shift_length=30u cd_side=9.1u
XMT t vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ tune device, matched to every output device on s
XMK d vb t vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ cascode, tune V_DS = V_b - V_c
XMF d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ tuning or reference current copy
XML vdd d g vss sg13_lv_nmos w=0.5u l={shift_length} ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ level shift, 0.5/30 keeps the cascode saturated at fast_hot
XMB1 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ follower bias, one of two units
XMB2 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ follower bias, one of two units
XMS s g vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ shunt, W/L 1 so that g keeps the follower bias saturated at fast_hot
XCD d cb cap_cmim w={cd_side} l={cd_side} $ 0.125 pF at 9.1 um, dominant pole of the follower loop, small for loop gain and little excess phase at f0
.ends

* single GD charging term with its own tune device
.subckt gd_term vin vc itun nbias vb vdd vss shift_length=30u
Xhold vc s itun nbias vb vdd vss vss fvf_cas shift_length={shift_length}
XMO q vin s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ output device, IC 0.25 at 7 uA
XMD q q vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ charge mirror input, W/L 100 for IC 0.3 at 7 uA, short for a fast pole
XMC vc q vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ charge mirror output

* The diode node q holds back C_q (n_p / n) d(vin - vc)/dt of the term current, and this term's
* current swings over more than a decade, so at a low I_tun the lag bent the band-pass output. The
* capacitor from the term's gate to its output puts that current back into vc.
XCL vin vc cap_cmim w=16.3u l=16.3u $ 0.4 pF, C_q n_p / n of q is 0.33 pF at every corner, plus its wiring
.ends

* replica of one integrator side at rest, both terms at V_ref, its charge current sent to out
.subckt gd_replica vref out itun nbias vb vdd vss
Xhold vref s itun nbias vb vdd vss vss fvf_cas
XMA q vref s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ matches the input term
XMR q vref s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ matches the common-mode source term
XMD q q vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ matches the charge mirror input
XMC out q vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ matches the charge mirror output
.ends

* czp and czn are the far plates of the two holds' dominant capacitors (see fvf_cas)
.subckt integrator ap an vcp vcn itun vref nbias vb vdd vss czp czn shift_length=30u hold_cap_side=9.1u

* positive side
Xholdp vcp sp itun nbias vb vdd vss czp fvf_cas shift_length={shift_length} cd_side={hold_cap_side}
XMAP qp ap sp vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ input term, IC 0.25 at 7 uA
XMRP qp vref sp vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ common-mode source term
XMDP qp qp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ charge mirror input, W/L 100 for IC 0.3 at 7 uA, short for a fast pole
XMCP vcp qp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ charge mirror output
XCP0 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP1 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP2 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP3 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP4 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP5 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP6 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP7 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP8 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP9 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP10 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP11 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP12 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP13 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP14 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCP15 vcp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit

* negative side
Xholdn vcn sn itun nbias vb vdd vss czn fvf_cas shift_length={shift_length} cd_side={hold_cap_side}
XMAN qn an sn vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ input term, IC 0.25 at 7 uA
XMRN qn vref sn vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ common-mode source term
XMDN qn qn vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ charge mirror input, W/L 100 for IC 0.3 at 7 uA, short for a fast pole
XMCN vcn qn vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ charge mirror output
XCN0 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN1 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN2 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN3 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN4 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN5 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN6 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN7 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN8 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN9 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN10 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN11 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN12 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN13 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN14 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit
XCN15 vcn vss cap_cmim w=31.6u l=31.6u $ 1.5 pF unit

.ends
