* Class-AB input splitter and compressors

.subckt splitter iin orap vinp oran vinn iref vref nbias ncas vdd vss

* compressors
Xhold vref s iref nbias vdd vss fvf_low
XMCP iin vinp s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ compressor, matched to the reference device
XMCN nin vinn s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ compressor, matched to the reference device

* I_inn = I_ref^2 / I_inp
Xgeo vinp sa iref nbias vdd vss fvf
XMG qa vref sa vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ geometric-mean device
XMGD qa qa vdd vdd sg13_lv_pmos w=80u l=1u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ mirror input, IC 0.1 at 2 uA
XMGI iin qa vdd vdd sg13_lv_pmos w=80u l=1u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ I_inn into the input node
XMGN nin qa vdd vdd sg13_lv_pmos w=80u l=1u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ I_inn into the second compressor

* input ORA, iin held one pMOS V_SG above vss
* Its output orap is a port of its own so that the stability bench can open the loop there.
XMIG orap vss iin iin sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ common gate, sets the input impedance and level
XMIB1 iin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMIB2 iin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMIB3 iin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMIB4 iin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMIB5 iin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMIK1 ik nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA bias, 1 uA in five units
XMIK2 ik nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA bias, 1 uA in five units
XMIK3 ik nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA bias, 1 uA in five units
XMIK4 ik nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA bias, 1 uA in five units
XMIK5 ik nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA bias, 1 uA in five units
XMIT1 orap ncas ik vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the bias V_DS at the diode's
XMIT2 orap ncas ik vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the bias V_DS at the diode's
XMIT3 orap ncas ik vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the bias V_DS at the diode's
XMIT4 orap ncas ik vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the bias V_DS at the diode's
XMIT5 orap ncas ik vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the bias V_DS at the diode's
XRIC orap zp vss rppd w=0.5u l=98u $ 50 kohm, a zero near 3 MHz for phase margin at full-scale
XCIC zp vss cap_cmim w=25.8u l=25.8u $ 1 pF, sets the loop bandwidth near 2 MHz at rest

* ORA of the second compressor
XMNG oran vss nin nin sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ common gate
XMNB1 nin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMNB2 nin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMNB3 nin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMNB4 nin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMNB5 nin iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ ORA bias, 1 uA in five units
XMNK1 nk nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA bias, 1 uA in five units
XMNK2 nk nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA bias, 1 uA in five units
XMNK3 nk nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA bias, 1 uA in five units
XMNK4 nk nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA bias, 1 uA in five units
XMNK5 nk nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ORA bias, 1 uA in five units
XMNT1 oran ncas nk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the bias V_DS at the diode's
XMNT2 oran ncas nk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the bias V_DS at the diode's
XMNT3 oran ncas nk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the bias V_DS at the diode's
XMNT4 oran ncas nk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the bias V_DS at the diode's
XMNT5 oran ncas nk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the bias V_DS at the diode's
XCNC oran vss cap_cmim w=11.5u l=11.5u $ 0.2 pF against 0.3 pF on nin

* wire estimates
Cwiin iin vss 20f
Cwnin nin vss 10f
Cwqa qa vss 10f
Cwvinp vinp vss 30f
Cwvinn vinn vss 30f
Cwik ik vss 5f
Cwnk nk vss 5f
.ends
