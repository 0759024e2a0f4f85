* tune_dac: I_tun, I_ref, the test tone, the comparator bias and the offset trim, all from the 1 uA reference

.subckt tune_dac ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 itun iref itest icmp itrimp itrimn vdd vss

* ibias is held by a flipped voltage follower at one nMOS V_GS (0.19 to 0.32 V over the corners), so the g mirrors
* run past their knee and the cascodes' drain-dependent V_GS (about 15 mV per volt) no longer matters. The 10 Mohm
* of the source takes 2 to 3.2%, which the DAC's LSB makes up.
XMina ibias g ins vss sg13_lv_nmos w=6u l=10u ng=12 ad=1.14p as=1.29p pd=10.56u ps=12.16u ; master, 1.2 uA in 12 fingers of two 0.5/10 in series, dense so V_GS clears ibias at ff, 85 C
XMinb ins g vss vss sg13_lv_nmos w=6u l=10u ng=12 ad=1.14p as=1.29p pd=10.56u ps=12.16u
XMfc g vb ibias vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; follower at J_c = 40 nA/sq; every nMOS cascode on g shares its L and density
XMst1 ibias ibias g vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; start-up diode, reverse biased in operation
XMst2 ibias ibias vb vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; start-up diode for the cascode bias

* follower current Ib = 200 nA, so the master takes 1.2 uA
XMnbc pd vb nb1 vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; cascode, J_c
XMnba nb1 g nbs vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u ; 2 fingers
XMnbb nbs g vss vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
XMpd pd1 pd vdd vdd sg13_lv_pmos w=8u l=8u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; pMOS line diode, 4 fingers of 2/8 at 50 nA
XMpdc pd vbp pd1 vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; cascode, J_cp = 33 nA/um
XMpb pb1 pd vdd vdd sg13_lv_pmos w=8u l=8u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; Ib into the follower
XMpbc g vbp pb1 vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; cascode, J_cp

* cascode bias: vb is a level diode plus a follower replica, so ibias and every nMOS slave sit at V_GS of the level diode
XMpv pv1 pd vdd vdd sg13_lv_pmos w=8u l=8u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; Ib into vb
XMpvc vb vbp pv1 vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; cascode, J_cp
XMvb vb vb vl vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; follower replica
XMvl vl vl vss vss sg13_lv_nmos w=2u l=10u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; level diode, 2 fingers of 1/10, half the master's density
XMnvc vbp vb nv1 vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; cascode, J_c
XMnva nv1 g nvs vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u ; 2 fingers
XMnvb nvs g vss vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
XMvbp vbp vbp vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 20 J_cp

* loop compensation, pMOS gate held in inversion
XMcg vdd g vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; about 1.5 pF

* I_ref 200 nA
XMirc iref vb ir1 vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; cascode, J_c
XMira ir1 g irs vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u ; 2 fingers
XMirb irs g vss vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u

* comparator bias 1 uA, gated by cal_en
XMcmc cm2 vb cm1 vss sg13_lv_nmos w=100u l=4u ng=10 ad=19p as=22p pd=103.8u ps=124.4u ; cascode, J_c
XMcma cm1 g cms vss sg13_lv_nmos w=5u l=10u ng=10 ad=0.95p as=1.1p pd=8.8u ps=10.4u ; 10 fingers
XMcmb cms g vss vss sg13_lv_nmos w=5u l=10u ng=10 ad=0.95p as=1.1p pd=8.8u ps=10.4u
XMcms icmp cal_en cm2 vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; enable, narrow and long so it leaks about 2 nA at ff, 85 C

* test tone: both sources stay on while cal_en is high and are steered into iin or dumped. The enable
* switches sit above the cascodes, so they do not add to the sources' V_DS, and the dump side holds the
* steering nodes away from iin while cal_en is low.
XMtnc tn2 vb tn1 vss sg13_lv_nmos w=150u l=4u ng=15 ad=30p as=30p pd=166u ps=166u ; cascode, J_c
XMtna tn1 g tns vss sg13_lv_nmos w=7.5u l=10u ng=15 ad=1.5p as=1.5p pd=14u ps=14u ; 15 fingers, 1.5 uA
XMtnb tns g vss vss sg13_lv_nmos w=7.5u l=10u ng=15 ad=1.5p as=1.5p pd=14u ps=14u
XMtne tn cal_en tn2 vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; enable
XMtnin tx nin tn vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; steer into the edge filter
XMtndump vdd tone_nb tn vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; steer to vdd
XMtp tp1 pd vdd vdd sg13_lv_pmos w=60u l=8u ng=30 ad=11.4p as=12p pd=71.4u ps=76u ; 30 fingers of the pMOS line, 1.5 uA
XMtpc tp2 vbp tp1 vdd sg13_lv_pmos w=45u l=1u ng=5 ad=9.9p as=9.9p pd=56.2u ps=56.2u ; cascode, J_cp
XMtpe tp cal_enb tp2 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; enable
XMtpin tx pinb tp vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; steer into the edge filter
XMtpdump vss tone_p tp vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; steer to vss

* edge filter
* Both tone currents reach iin through one RC, so every edge, + or -, rising or falling, gets the same
* 50 ns first-order shape and the steering's switching charge arrives spread out. The filter then
* adds a delay to the tone and no offset. Its switch parks the capacitor away from iin after done.
XRt tx ty vss rppd w=0.5u l=196u ; 100 kohm, 150 mV at the full tone
XCt tx vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, 50 ns with XRt, short because the edge's delay adds to the detection lag
XMtsn ty cal_en itest vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; edge filter switch, kohms against 100 kohm
XMtsp ty cal_enb itest vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; twice the nMOS for a flat on-resistance
XMtpark tx cal_enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; parks the filter on vss after done, so it never floats

* DAC reference: 100 nA out of 22.5 pMOS units, LSB = 4.44 nA, 2% above 4.35 nA to make up for the ibias loss.
* A unit is two 0.5/10 in series, so its V_SG stays above 0.26 V at ff, 85 C, and the reference is cascoded like
* its slaves.
XMdrc pu vb dr1 vss sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; cascode, J_c
XMdra dr1 g drs vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1 finger, 100 nA
XMdrb drs g vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrc pu vbpu pr vdd sg13_lv_pmos w=11.5u l=1u ng=1 ad=3.91p as=3.91p pd=23.68u ps=23.68u ; cascode, J_cu = 8.7 nA/um
XMr_0a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit, 10 um2 at IC near 0.7
XMr_0b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_1a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_1b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_2a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_2b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_3a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_3b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_4a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_4b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_5a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_5b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_6a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_6b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_7a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_7b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_8a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_8b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_9a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_9b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_10a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_10b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_11a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_11b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_12a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_12b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_13a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_13b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_14a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_14b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_15a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_15b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_16a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_16b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_17a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_17b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_18a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_18b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_19a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_19b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_20a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_20b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_21a mr pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr_21b pr pu mr vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrh0 rh1 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half unit
XMrh1 rh2 pu rh1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrh2 rh3 pu rh2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrh3 pr pu rh3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* unit cascode bias: a dense diode puts every unit, reference too, at V_SD near 4 Ut
XMdvc vbpu vb dv1 vss sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; cascode, J_c
XMdva dv1 g dvs vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1 finger, 100 nA
XMdvb dvs g vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMvbu vbpu vbpu vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 23 J_cu

* bit 0
XMu0_0a mu0 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMu0_0b d0 pu mu0 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc0 c0 vbpu d0 vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cascode, J_cu
XMs0on sa code0b c0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into the output mirror
XMs0off vss code0 c0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* bit 1
XMu1_0a mu1 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMu1_0b d1 pu mu1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu1_1a mu1 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu1_1b d1 pu mu1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc1 c1 vbpu d1 vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cascode, J_cu
XMs1on sa code1b c1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into the output mirror
XMs1off vss code1 c1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* bit 2
XMu2_0a mu2 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMu2_0b d2 pu mu2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu2_1a mu2 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu2_1b d2 pu mu2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu2_2a mu2 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu2_2b d2 pu mu2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu2_3a mu2 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu2_3b d2 pu mu2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc2 c2 vbpu d2 vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; cascode, J_cu
XMs2on sa code2b c2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into the output mirror
XMs2off vss code2 c2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* bit 3
XMu3_0a mu3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMu3_0b d3 pu mu3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_1a mu3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_1b d3 pu mu3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_2a mu3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_2b d3 pu mu3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_3a mu3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_3b d3 pu mu3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_4a mu3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_4b d3 pu mu3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_5a mu3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_5b d3 pu mu3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_6a mu3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_6b d3 pu mu3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_7a mu3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu3_7b d3 pu mu3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc3 c3 vbpu d3 vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode, J_cu
XMs3on sa code3b c3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into the output mirror
XMs3off vss code3 c3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* bit 4
XMu4_0a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMu4_0b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_1a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_1b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_2a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_2b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_3a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_3b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_4a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_4b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_5a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_5b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_6a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_6b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_7a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_7b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_8a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_8b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_9a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_9b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_10a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_10b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_11a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_11b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_12a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_12b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_13a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_13b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_14a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_14b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_15a mu4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu4_15b d4 pu mu4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc4 c4 vbpu d4 vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode, J_cu
XMs4on sa code4b c4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into the output mirror
XMs4off vss code4 c4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* bit 5
XMu5_0a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMu5_0b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_1a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_1b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_2a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_2b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_3a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_3b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_4a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_4b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_5a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_5b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_6a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_6b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_7a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_7b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_8a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_8b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_9a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_9b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_10a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_10b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_11a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_11b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_12a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_12b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_13a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_13b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_14a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_14b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_15a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_15b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_16a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_16b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_17a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_17b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_18a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_18b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_19a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_19b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_20a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_20b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_21a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_21b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_22a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_22b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_23a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_23b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_24a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_24b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_25a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_25b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_26a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_26b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_27a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_27b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_28a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_28b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_29a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_29b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_30a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_30b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_31a mu5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu5_31b d5 pu mu5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc5 c5 vbpu d5 vdd sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; cascode, J_cu
XMs5on sa code5b c5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into the output mirror
XMs5off vss code5 c5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* half unit, held in itun while trial is low
XMuh0 h1 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; two units in series
XMuh1 h2 pu h1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMuh2 h3 pu h2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMuh3 dh pu h3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMch ch vbpu dh vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cascode, J_cu
XMshon sa trial ch vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer into the output mirror
XMshoff vss trialb ch vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* base, 16.25 units (72.2 nA)
XMub_0a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMub_0b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_1a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_1b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_2a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_2b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_3a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_3b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_4a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_4b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_5a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_5b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_6a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_6b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_7a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_7b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_8a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_8b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_9a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_9b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_10a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_10b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_11a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_11b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_12a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_12b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_13a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_13b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_14a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_14b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_15a mub pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMub_15b db pu mub vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMubq0 bq1 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; quarter unit, four units in series
XMubq1 bq2 pu bq1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMubq2 bq3 pu bq2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMubq3 bq4 pu bq3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMubq4 bq5 pu bq4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMubq5 bq6 pu bq5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMubq6 bq7 pu bq6 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMubq7 db pu bq7 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcb sa vbpu db vdd sg13_lv_pmos w=8.12u l=1u ng=1 ad=2.761p as=2.761p pd=16.92u ps=16.92u ; cascode, J_cu

* offset trim
* Sign-magnitude: trim0..trim5 steer their units onto the trim line st or to vss, as the code bits do,
* and trim6 picks the side. The side switches are nMOS because st must sit at the level of the R_LP
* node it feeds (up to about 0.4 V under the tone): a pMOS switch there would need its own V_SG on
* top and push the bit cascodes out of saturation at 1.08 V.

* trim bit 0
XMt0_0a mt0 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMt0_0b dt0 pu mt0 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMct0 ct0 vbpu dt0 vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cascode, J_cu
XMst0on st trim0b ct0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer onto the trim line
XMst0off vss trim0 ct0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* trim bit 1
XMt1_0a mt1 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMt1_0b dt1 pu mt1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt1_1a mt1 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt1_1b dt1 pu mt1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMct1 ct1 vbpu dt1 vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cascode, J_cu
XMst1on st trim1b ct1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer onto the trim line
XMst1off vss trim1 ct1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* trim bit 2
XMt2_0a mt2 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMt2_0b dt2 pu mt2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt2_1a mt2 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt2_1b dt2 pu mt2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt2_2a mt2 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt2_2b dt2 pu mt2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt2_3a mt2 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt2_3b dt2 pu mt2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMct2 ct2 vbpu dt2 vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; cascode, J_cu
XMst2on st trim2b ct2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer onto the trim line
XMst2off vss trim2 ct2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* trim bit 3
XMt3_0a mt3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMt3_0b dt3 pu mt3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_1a mt3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_1b dt3 pu mt3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_2a mt3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_2b dt3 pu mt3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_3a mt3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_3b dt3 pu mt3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_4a mt3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_4b dt3 pu mt3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_5a mt3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_5b dt3 pu mt3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_6a mt3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_6b dt3 pu mt3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_7a mt3 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt3_7b dt3 pu mt3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMct3 ct3 vbpu dt3 vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode, J_cu
XMst3on st trim3b ct3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer onto the trim line
XMst3off vss trim3 ct3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* trim bit 4
XMt4_0a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMt4_0b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_1a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_1b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_2a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_2b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_3a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_3b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_4a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_4b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_5a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_5b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_6a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_6b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_7a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_7b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_8a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_8b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_9a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_9b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_10a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_10b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_11a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_11b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_12a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_12b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_13a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_13b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_14a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_14b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_15a mt4 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt4_15b dt4 pu mt4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMct4 ct4 vbpu dt4 vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode, J_cu
XMst4on st trim4b ct4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer onto the trim line
XMst4off vss trim4 ct4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* trim bit 5
XMt5_0a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit
XMt5_0b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_1a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_1b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_2a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_2b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_3a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_3b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_4a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_4b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_5a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_5b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_6a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_6b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_7a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_7b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_8a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_8b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_9a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_9b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_10a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_10b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_11a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_11b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_12a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_12b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_13a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_13b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_14a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_14b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_15a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_15b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_16a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_16b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_17a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_17b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_18a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_18b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_19a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_19b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_20a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_20b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_21a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_21b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_22a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_22b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_23a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_23b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_24a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_24b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_25a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_25b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_26a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_26b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_27a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_27b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_28a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_28b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_29a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_29b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_30a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_30b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_31a mt5 pu vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMt5_31b dt5 pu mt5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMct5 ct5 vbpu dt5 vdd sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; cascode, J_cu
XMst5on st trim5b ct5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer onto the trim line
XMst5off vss trim5 ct5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; steer to vss

* trim side
XMsidep itrimp trim6b st vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; into vlpp while trim6 is low; long, so the off side leaks little between the R_LP nodes
XMsiden itrimn trim6 st vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; into vlpn while trim6 is high

* output mirror, 1:1 low-voltage cascode. The diode XMod2 lifts the input node so that XMoc2 holds the output
* cascode's drain at sum, like the input cascode's, and both sides keep equal V_DS whatever the region.
XMod2 sa sa sum vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; replica level, above 4 Ut at 74 nA and ff, 85 C
XMocd sum vbn ox vss sg13_lv_nmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; input cascode
XMo1 ox sum vss vss sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 10 um2, a gain error only, which calibration removes
XMoc2 itun sa oz vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matched to XMod2
XMoco oz vbn oy vss sg13_lv_nmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; matched to XMocd
XMo2 oy sum vss vss sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matched to XMo1
XMpn pn1 pd vdd vdd sg13_lv_pmos w=4u l=8u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 2 fingers, 100 nA
XMpnc vbn vbp pn1 vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; cascode, J_cp
XMvbn vbn vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; dense, about 0.1 V above the cascodes' V_GS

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
XMit0n trim0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMit0p trim0b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMit1n trim1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMit1p trim1b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMit2n trim2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMit2p trim2b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMit3n trim3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMit3p trim3b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMit4n trim4b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMit4p trim4b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMit5n trim5b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMit5p trim5b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMit6n trim6b trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMit6p trim6b trim6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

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
Cwpu pu vss 60f
Cwvbpu vbpu vss 40f
Cwsa sa vss 30f
Cwsum sum vss 5f
Cwvbn vbn vss 10f
Cwtn tn vss 5f
Cwtp tp vss 5f
Cwtx tx vss 5f
Cwty ty vss 3f
Cwnin nin vss 2f
Cwpinb pinb vss 2f
Cwst st vss 10f
.ends tune_dac
