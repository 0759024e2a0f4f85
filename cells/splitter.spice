* Class-AB input splitter and compressors

.subckt splitter iin orap vinp oran vinn iref vref nbias ncas vdd vss

* compressors on a common source node
Xhold vref s iref nbias vdd vss fvf_fast shift_length=2u
XMCP iin vinp s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ compressor, matched to the reference device
XMCN nin vinn s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ compressor, matched to the reference device

* I_inn = I_ref^2 / I_inp
Xgeo vinp sa iref nbias vdd vss fvf_geo
XMG qa vref sa vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ geometric-mean device
XMGD qa qa vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ mirror input, IC 0.1 at 2 uA; short, so its pole stays near 3 MHz at rest
XMGI iin qa vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ I_inn into the input node
XMGN nin qa vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ I_inn into the second compressor

* input ORA
* The common-gate device holds iin one pMOS V_SG above vss and passes the compressor's error current
* into orap, where the loop is compensated. The ORA runs at K = 1, because the gates on orap already
* hold about 1 pF. The crossover follows the compressors' g_m, from 0.5 MHz at rest to 2.5 MHz at
* 2 uA, so a lead zero keeps the margin at full-scale. Its output is a port of its own so that the
* stability bench can open the loop there.
XMIG orap vss iin iin sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ common gate, short for a small C_in; V_SG near 0.5 V at 1 uA
XMIB1 iin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMIB2 iin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMIB3 iin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMIB4 iin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMIB5 iin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMIK1 ik nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA sink, 1 uA in five units
XMIK2 ik nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA sink, 1 uA in five units
XMIK3 ik nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA sink, 1 uA in five units
XMIK4 ik nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA sink, 1 uA in five units
XMIK5 ik nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA sink, 1 uA in five units
XMIT1 orap ncas ik vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the diode's
XMIT2 orap ncas ik vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the diode's
XMIT3 orap ncas ik vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the diode's
XMIT4 orap ncas ik vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the diode's
XMIT5 orap ncas ik vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the diode's
XRIC orap zp vss rppd w=0.5u l=65u $ 33 kohm, a zero near 3 MHz for phase at -2 uA
XCIC zp vss cap_cmim w=31.6u l=31.6u $ 1.5 pF beside about 1 pF of compressor gates, 60 degrees at -2 uA with the tone filter on iin

* ORA of the second compressor
XMNG oran vss nin nin sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ common gate, matched to the input's so nin sits at iin
XMNB1 nin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMNB2 nin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMNB3 nin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMNB4 nin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMNB5 nin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMNK1 nk nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA sink, 1 uA in five units
XMNK2 nk nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA sink, 1 uA in five units
XMNK3 nk nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA sink, 1 uA in five units
XMNK4 nk nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA sink, 1 uA in five units
XMNK5 nk nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA sink, 1 uA in five units
XMNT1 oran ncas nk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the diode's
XMNT2 oran ncas nk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the diode's
XMNT3 oran ncas nk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the diode's
XMNT4 oran ncas nk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the diode's
XMNT5 oran ncas nk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the diode's
XRNC oran zn vss rppd w=0.5u l=29u $ 15 kohm, a zero near 10 MHz for phase at -2 uA
XCNC zn vss cap_cmim w=25.8u l=25.8u $ 1 pF

.ends

* Follower for the geometric-mean device
.subckt fvf_geo vg s pbias nbias vdd vss
XMT1 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ tune device, one of four at I_ref
XMT2 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ tune device, one of four at I_ref
XMT3 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ tune device, one of four at I_ref
XMT4 d vg s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ tune device, one of four at I_ref
XMF1 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ I_ref copy
XMF2 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ I_ref copy
XMF3 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ I_ref copy
XMF4 d pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ I_ref copy
XML vdd d g vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ level shift, short for a fast follower
XMB1 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift bias
XMB2 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift bias
XMB3 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift bias
XMB4 g nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift bias
XMS s g vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ shunt
XCD d vss cap_cmim w=5u l=5u $ 40 fF
.ends
