* tune_dac: I_tun, I_ref, the test tone and the comparator bias, all from the 1 uA reference

.subckt tune_dac ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en
+ itun iref itest icmp vdd vss

* ibias held near 4 Ut by a flipped voltage follower, so the 10 Mohm of the source loses about 1%
XMin ibias g vss vss sg13_lv_nmos w=80u l=8u ng=40 ad=15.2p as=15.8p pd=95.2u ps=99.8u ; master, I_T = 4/3 ibias in 40 fingers of 2 um
XMfc g vb ibias vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; follower, J_c density; sets ibias = vb - VGS
XMst1 ibias ibias g vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; start-up diode, reverse biased in operation
XMst2 ibias ibias vb vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; start-up diode for the cascode bias

* follower current Ib = I_T/4 through the pMOS line pd
XMnb nb g vss vss sg13_lv_nmos w=20u l=8u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; 10 fingers, I_T/4
XMnbc pd vb nb vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; cascode, J_c
XMpd pd1 pd vdd vdd sg13_lv_pmos w=20u l=8u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; pMOS line diode, large for the tone match
XMpdc pd vbp pd1 vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; cascode, J_cp density
XMpb pb1 pd vdd vdd sg13_lv_pmos w=20u l=8u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; Ib into the follower
XMpbc g vbp pb1 vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; cascode, J_cp

* cascode bias, diodes at 20 times the cascode density so that V_DS is about 4 Ut
XMpv pv1 pd vdd vdd sg13_lv_pmos w=20u l=8u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; Ib into vb
XMpvc vb vbp pv1 vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; cascode, J_cp
XMvb vb vb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 20 J_c
XMnv nv g vss vss sg13_lv_nmos w=20u l=8u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; 10 fingers, I_T/4
XMnvc vbp vb nv vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; cascode, J_c
XMvbp vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 20 J_cp

* loop compensation, pMOS gate held in inversion
XMcg vdd g vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; about 1.5 pF

* I_ref 200 nA
XMir ir1 g vss vss sg13_lv_nmos w=12u l=8u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; 6 fingers
XMirc iref vb ir1 vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; cascode, J_c

* comparator bias 1 uA, gated by cal_en
XMcm cm1 g vss vss sg13_lv_nmos w=60u l=8u ng=30 ad=11.4p as=12p pd=71.4u ps=76u ; 30 fingers
XMcmc cm2 vb cm1 vss sg13_lv_nmos w=30u l=1u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u ; cascode, J_c
XMcms icmp cal_en cm2 vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; enable, long for low leakage

* test tone: both sources stay on while cal_en is high and are steered into iin or dumped; with cal_en low they stop and the dump side holds their drains away from iin
XMtn tn1 g vss vss sg13_lv_nmos w=90u l=8u ng=45 ad=17.4p as=17.4p pd=109.4u ps=109.4u ; 45 fingers
XMtne tn2 cal_en tn1 vss sg13_lv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; enable, a few mV when on
XMtnc tn vb tn2 vss sg13_lv_nmos w=45u l=1u ng=5 ad=9.9p as=9.9p pd=56.2u ps=56.2u ; cascode, J_c
XMtnin itest nin tn vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; steer into iin
XMtndump vdd tone_nb tn vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; steer to vdd
XMtp tp1 pd vdd vdd sg13_lv_pmos w=90u l=8u ng=45 ad=17.4p as=17.4p pd=109.4u ps=109.4u ; 45 fingers
XMtpe tp2 cal_enb tp1 vdd sg13_lv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; enable, a few mV when on
XMtpc tp vbp tp2 vdd sg13_lv_pmos w=45u l=1u ng=5 ad=9.9p as=9.9p pd=56.2u ps=56.2u ; cascode, J_cp
XMtpin itest pinb tp vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; steer into iin
XMtpdump vss tone_p tp vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; steer to vss

* DAC reference: 100 nA into 23 diode units, LSB = ibias/230
XMur nu1 pd vdd vdd sg13_lv_pmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; 3 fingers
XMurc nu vbp nu1 vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; cascode, J_cp
XMr0 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; unit, 25 um2 for 2% match
XMr1 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr2 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr3 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr4 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr5 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr6 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr7 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr8 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr9 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr10 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr11 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr12 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr13 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr14 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr15 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr16 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr17 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr18 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr19 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr20 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr21 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMr22 nu nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* DAC cascode bias, one unit VGS plus one cascode VGS, so every unit sits at V_DS = VGS like the reference
XMuv nv2 pd vdd vdd sg13_lv_pmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; 3 fingers
XMuvc vbu vbp nv2 vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; cascode, J_cp
XMvc vbu vbu vm vss sg13_lv_nmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; bit cascode density
XMvu vm vm vss vss sg13_lv_nmos w=57.5u l=10u ng=23 ad=11.3p as=11.3p pd=69.04u ps=69.04u ; 23 unit fingers

* bit 0
XMu0_0 d0 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; unit
XMc0 c0 vbu d0 vss sg13_lv_nmos w=0.26u l=2u ng=1 ad=0.0884p as=0.0884p pd=1.2u ps=1.2u ; cascode, J_c
XMs0on itun code0 c0 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into itun
XMs0off vdd code0b c0 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vdd

* bit 1
XMu1_0 d1 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; unit
XMu1_1 d1 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMc1 c1 vbu d1 vss sg13_lv_nmos w=0.52u l=2u ng=1 ad=0.1768p as=0.1768p pd=1.72u ps=1.72u ; cascode, J_c
XMs1on itun code1 c1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into itun
XMs1off vdd code1b c1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vdd

* bit 2
XMu2_0 d2 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; unit
XMu2_1 d2 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu2_2 d2 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu2_3 d2 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMc2 c2 vbu d2 vss sg13_lv_nmos w=1.04u l=2u ng=1 ad=0.3536p as=0.3536p pd=2.76u ps=2.76u ; cascode, J_c
XMs2on itun code2 c2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into itun
XMs2off vdd code2b c2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vdd

* bit 3
XMu3_0 d3 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; unit
XMu3_1 d3 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu3_2 d3 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu3_3 d3 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu3_4 d3 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu3_5 d3 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu3_6 d3 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu3_7 d3 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMc3 c3 vbu d3 vss sg13_lv_nmos w=2.09u l=2u ng=1 ad=0.7106p as=0.7106p pd=4.86u ps=4.86u ; cascode, J_c
XMs3on itun code3 c3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into itun
XMs3off vdd code3b c3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vdd

* bit 4
XMu4_0 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; unit
XMu4_1 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_2 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_3 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_4 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_5 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_6 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_7 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_8 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_9 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_10 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_11 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_12 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_13 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_14 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu4_15 d4 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMc4 c4 vbu d4 vss sg13_lv_nmos w=4.18u l=2u ng=1 ad=1.421p as=1.421p pd=9.04u ps=9.04u ; cascode, J_c
XMs4on itun code4 c4 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into itun
XMs4off vdd code4b c4 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vdd

* bit 5
XMu5_0 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; unit
XMu5_1 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_2 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_3 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_4 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_5 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_6 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_7 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_8 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_9 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_10 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_11 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_12 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_13 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_14 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_15 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_16 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_17 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_18 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_19 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_20 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_21 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_22 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_23 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_24 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_25 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_26 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_27 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_28 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_29 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_30 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMu5_31 d5 nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMc5 c5 vbu d5 vss sg13_lv_nmos w=8.35u l=2u ng=1 ad=2.839p as=2.839p pd=17.38u ps=17.38u ; cascode, J_c
XMs5on itun code5 c5 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into itun
XMs5off vdd code5b c5 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vdd

* half unit, held in itun while trial is low
XMuh1 dh nu hm vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; two units in series
XMuh2 hm nu vss vss sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMch ch vbu dh vss sg13_lv_nmos w=0.26u l=4u ng=1 ad=0.0884p as=0.0884p pd=1.2u ps=1.2u ; cascode, J_c
XMshon itun trialb ch vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into itun
XMshoff vdd trial ch vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vdd

* 72 nA base
XMub db nu vss vss sg13_lv_nmos w=41.38u l=10u ng=17 ad=8.227p as=8.227p pd=50.57u ps=50.57u ; 16.55 units in 17 fingers
XMcb itun vbu db vss sg13_lv_nmos w=4.32u l=2u ng=1 ad=1.469p as=1.469p pd=9.32u ps=9.32u ; cascode, J_c

* logic
XMic0n code0b code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMic0p code0b code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMic1n code1b code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMic1p code1b code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMic2n code2b code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMic2p code2b code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMic3n code3b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMic3p code3b code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMic4n code4b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMic4p code4b code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMic5n code5b code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMic5p code5b code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMitrn trialb trial vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMitrp trialb trial vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMitnn tone_nb tone_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMitnp tone_nb tone_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMicaln cal_enb cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMicalp cal_enb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* tone steering gates
XMoninn1 nin tone_nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoninn2 nin cal_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoninp1 onin tone_nb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMoninp2 nin cal_enb onin vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMapinp1 pinb tone_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMapinp2 pinb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMapinn1 pinb tone_p apin vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMapinn2 apin cal_en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wire estimates
Cwg g vss 20f
Cwvb vb vss 30f
Cwvbp vbp vss 20f
Cwpd pd vss 20f
Cwnu nu vss 40f
Cwvbu vbu vss 30f
Cwtn tn vss 5f
Cwtp tp vss 5f
Cwnin nin vss 2f
Cwpinb pinb vss 2f
.ends tune_dac
