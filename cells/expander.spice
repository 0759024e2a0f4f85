* Differential expander, two sourced branch currents

* Fast FVF for a log source node that carries large signal currents. With one tune device and
* 0.25 pF the expanders' source node moved with the sum of their branch currents near f0, so the
* branches' product followed the signal and the difference distorted. Eight tune devices at I_ref
* keep the unit V_GS and raise the g_m. The level shift is the only difference between its uses:
* 0.5/10 on the expanders, which keeps their tune V_DS at 0.34 V at fast_hot and with it the expander
* gain, and 0.5/2 on the compressors, whose follower must be fast.
.subckt fvf_fast vg s pbias nbias vdd vss shift_length=10u
XMT1 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ tune device, one of eight at I_ref
XMT2 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u
XMT3 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u
XMT4 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u
XMT5 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u
XMT6 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u
XMT7 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u
XMT8 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u
XMF1 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ I_ref copy
XMF2 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMF3 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMF4 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMF5 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMF6 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMF7 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMF8 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XML vdd d g vss sg13_lv_nmos w=0.5u l={shift_length} ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ level shift
XMB1 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift bias
XMB2 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB3 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB4 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB5 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB6 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS s g vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ shunt
XCD d vss cap_cmim w=5u l=5u $ 40 fF, dominant pole beside the tune devices' drains
.ends

.subckt expander vp vn vref outp outn iref nbias vdd vss
Xhold vref s iref nbias vdd vss fvf_fast shift_length=10u
XMP qp vp s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ expander device, matched to the reference device
XMN qn vn s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ expander device, matched to the reference device
XMDP qp qp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ mirror input, IC 0.1 at 2 uA
XMCP outp qp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ mirror output
XMDN qn qn vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ mirror input, IC 0.1 at 2 uA
XMCN outn qn vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ mirror output

.ends

* Band-pass expander with taps for the comparator. Five thirty-seconds of each branch join the low-pass
* branch of the same side in R_LP, so the comparator input leads the low-pass output by atan(5/32)
* at f0 and takes back the AC lag of the splitter, the mirrors and R_LP. The quarter unit is four
* units in series, which carry a quarter of one in weak inversion.
* Every mirror device is the same 5/0.5 unit, because the kit's currents do not scale with width.
.subckt expander_tap vp vn vref outp outn tapp tapn iref nbias vdd vss
Xhold vref s iref nbias vdd vss fvf_fast shift_length=10u
XMP qp vp s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ expander device, matched to the reference device
XMN qn vn s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ expander device, matched to the reference device

* positive branch mirror, eight units in, eight out, one and a quarter to the tap
XMDP0 qp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ mirror input unit, IC 0.1 at 2 uA in eight
XMDP1 qp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDP2 qp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDP3 qp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDP4 qp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDP5 qp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDP6 qp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDP7 qp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCP0 outp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ output unit
XMCP1 outp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCP2 outp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCP3 outp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCP4 outp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCP5 outp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCP6 outp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCP7 outp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMTP0 tapp qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ tap, one unit
XMTP1 tp1 qp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ tap, quarter unit
XMTP2 tp2 qp tp1 vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMTP3 tp3 qp tp2 vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMTP4 tapp qp tp3 vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* negative branch mirror, eight units in, eight out, one and a quarter to the tap
XMDN0 qn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ mirror input unit, IC 0.1 at 2 uA in eight
XMDN1 qn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDN2 qn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDN3 qn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDN4 qn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDN5 qn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDN6 qn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMDN7 qn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCN0 outn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ output unit
XMCN1 outn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCN2 outn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCN3 outn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCN4 outn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCN5 outn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCN6 outn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCN7 outn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMTN0 tapn qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ tap, one unit
XMTN1 tn1 qn vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ tap, quarter unit
XMTN2 tn2 qn tn1 vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMTN3 tn3 qn tn2 vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMTN4 tapn qn tn3 vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

.ends
