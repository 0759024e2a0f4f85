* Shared cross-coupled common-mode feedback

.subckt cmfb vc1p vc1n vc2p vc2n vref itun nbias vb vdd vss
Xhold vref s itun nbias vb vdd vss vss fvf_cas

* sink on vc1p
XM1PA q1P vc1n s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM1PB q1P vc1n s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM1PD q1P q1P vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror input, up to 7 uA
XM1PC c1P q1P vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror output
XM1PM1 m1P m1P vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink mirror input, two units, V_GS 0.18 V at rest, fast_hot, 16 um2 for matching
XM1PM2 m1P m1P vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM1PK1 c1P c1P m1P vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode diode, wide for a low stack
XM1PK2 c1P c1P m1P vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1PS1 k1P m1P vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink mirror output
XM1PS2 k1P m1P vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM1PT1 vc1p c1P k1P vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the input's
XM1PT2 vc1p c1P k1P vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sink on vc1n
XM1NA q1N vc1p s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM1NB q1N vc1p s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM1ND q1N q1N vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror input, up to 7 uA
XM1NC c1N q1N vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror output
XM1NM1 m1N m1N vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink mirror input, two units, V_GS 0.18 V at rest, fast_hot, 16 um2 for matching
XM1NM2 m1N m1N vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM1NK1 c1N c1N m1N vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode diode, wide for a low stack
XM1NK2 c1N c1N m1N vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1NS1 k1N m1N vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink mirror output
XM1NS2 k1N m1N vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM1NT1 vc1n c1N k1N vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the input's
XM1NT2 vc1n c1N k1N vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sink on vc2p
XM2PA q2P vc2n s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM2PB q2P vc2n s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM2PD q2P q2P vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror input, up to 7 uA
XM2PC c2P q2P vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror output
XM2PM1 m2P m2P vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink mirror input, two units, V_GS 0.18 V at rest, fast_hot, 16 um2 for matching
XM2PM2 m2P m2P vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2PK1 c2P c2P m2P vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode diode, wide for a low stack
XM2PK2 c2P c2P m2P vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2PS1 k2P m2P vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink mirror output
XM2PS2 k2P m2P vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2PT1 vc2p c2P k2P vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the input's
XM2PT2 vc2p c2P k2P vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sink on vc2n
XM2NA q2N vc2p s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM2NB q2N vc2p s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ unit of the weight-2 sink
XM2ND q2N q2N vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror input, up to 7 uA
XM2NC c2N q2N vdd vdd sg13_lv_pmos w=50u l=0.5u ng=1 ad=17p as=17p pd=100.7u ps=100.7u $ mirror output
XM2NM1 m2N m2N vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink mirror input, two units, V_GS 0.18 V at rest, fast_hot, 16 um2 for matching
XM2NM2 m2N m2N vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2NK1 c2N c2N m2N vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode diode, wide for a low stack
XM2NK2 c2N c2N m2N vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2NS1 k2N m2N vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink mirror output
XM2NS2 k2N m2N vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2NT1 vc2n c2N k2N vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the input's
XM2NT2 vc2n c2N k2N vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends
