* Shared cross-coupled common-mode feedback

.subckt cmfb vc1p vc1n vc2p vc2n vref itun nbias vdd vss
Xhold vref s itun nbias vdd vss fvf

* sink on vc1p
XM1PA q1P vc1n s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM1PB q1P vc1n s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM1PD q1P q1P vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror input, up to 7 uA
XM1PC c1P q1P vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror output
XM1PM m1P m1P vss vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ sink mirror input, IC 0.25 at 7 uA
XM1PK c1P c1P m1P vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ cascode diode
XM1PS k1P m1P vss vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ sink mirror output
XM1PT vc1p c1P k1P vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ cascode, holds the output V_DS at the input's
Cwq1P q1P vss 10f
Cwm1P m1P vss 10f
Cwc1P c1P vss 5f
Cwk1P k1P vss 5f

* sink on vc1n
XM1NA q1N vc1p s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM1NB q1N vc1p s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM1ND q1N q1N vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror input, up to 7 uA
XM1NC c1N q1N vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror output
XM1NM m1N m1N vss vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ sink mirror input, IC 0.25 at 7 uA
XM1NK c1N c1N m1N vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ cascode diode
XM1NS k1N m1N vss vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ sink mirror output
XM1NT vc1n c1N k1N vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ cascode, holds the output V_DS at the input's
Cwq1N q1N vss 10f
Cwm1N m1N vss 10f
Cwc1N c1N vss 5f
Cwk1N k1N vss 5f

* sink on vc2p
XM2PA q2P vc2n s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM2PB q2P vc2n s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM2PD q2P q2P vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror input, up to 7 uA
XM2PC c2P q2P vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror output
XM2PM m2P m2P vss vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ sink mirror input, IC 0.25 at 7 uA
XM2PK c2P c2P m2P vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ cascode diode
XM2PS k2P m2P vss vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ sink mirror output
XM2PT vc2p c2P k2P vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ cascode, holds the output V_DS at the input's
Cwq2P q2P vss 10f
Cwm2P m2P vss 10f
Cwc2P c2P vss 5f
Cwk2P k2P vss 5f

* sink on vc2n
XM2NA q2N vc2p s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM2NB q2N vc2p s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM2ND q2N q2N vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror input, up to 7 uA
XM2NC c2N q2N vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror output
XM2NM m2N m2N vss vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ sink mirror input, IC 0.25 at 7 uA
XM2NK c2N c2N m2N vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ cascode diode
XM2NS k2N m2N vss vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ sink mirror output
XM2NT vc2n c2N k2N vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ cascode, holds the output V_DS at the input's
Cwq2N q2N vss 10f
Cwm2N m2N vss 10f
Cwc2N c2N vss 5f
Cwk2N k2N vss 5f

* wire estimates
Cws s vss 30f
.ends
