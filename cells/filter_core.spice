* aarlogtune filter core
.include integrator.spice
.include splitter.spice
.include cmfb.spice
.include expander.spice

* The splitter loops leave the block at orap/vinp and oran/vinn and close one level up, so that
* the stability bench can open them on the drawn block.
.subckt filter_core iin ibp vlpp vlpn itun iref vdd vss orap vinp oran vinn

* current inputs
XMPR iref iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ receives I_ref from the DAC
XMPT itun itun vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ receives I_tun from the DAC
XMPB ncas iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ I_ref copy for the nMOS bias
XMNB nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ nMOS bias diode
XMNC ncas ncas nbias vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode bias diode

* V_ref and V_b
* V_ref is a narrow diode's V_GS at I_ref, so the log sources rest near 0.35 V at fast_hot and
* 0.26 V at slow_cold. It cannot sit higher at fast_hot, where the compressor drains rest at 0.49 V.
* V_b, 0.25 V above V_ref, holds the tune devices' V_DS at V_b - V_c. The stack has no loop and no
* zero-current state.
XMPV vb iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ I_ref copy
XRVB vb vref vss rppd w=0.5u l=205u b=11 $ 1.25 Mohm, tune V_DS near 0.25 V at every corner
XMVD vref vref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ strong inversion, V_GS 0.28 V (ff) to 0.41 V (ss)
XCVD vref vss cap_cmim w=25.8u l=25.8u $ 1 pF, holds V_ref against gate coupling
XCVB vb vss cap_cmim w=12.9u l=12.9u $ 0.25 pF

* splitter and band-pass integrator
Xsplit iin orap vinp oran vinn iref vref nbias ncas vdd vss splitter
Xbp vinp vinn x1p x1n itun vref nbias vb vdd vss vss vss integrator

* The feedback terms and the low-pass integrator carry the largest shunt currents under the tone. With
* the 0.5/30 level shift their feeds kept only 55 mV of V_SD at ss, 85 C, 1.08 V and lost a fifth of
* I_tun at the tone's peaks, so their holds take a 0.5/20 shift. Their cascodes, at I_tun in weak
* inversion, then sit about 80 mV nearer the knee at ff, 85 C.
Xfbp x2n x1p itun nbias vb vdd vss gd_term shift_length=20u
Xfbn x2p x1n itun nbias vb vdd vss gd_term shift_length=20u

* self terms of x1
* The sink copies a replica of one integrator side at rest, so it carries what the GD terms carry
* at their own V_DS, at every corner and code.
Xrep vref tself itun nbias vb vdd vss gd_replica
XMNS1 tself tself vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink mirror input, two units for the replica's two terms
XMNS2 tself tself vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ V_GS 0.18 V at 240 nA, fast_hot
XMSP x1p tself vss vss sg13_lv_nmos w=2.04u l=8u ng=1 ad=0.6936p as=0.6936p pd=4.76u ps=4.76u $ self sink on x1p, no cascode room below x1 at fast_hot; 2% wide for the damping that the 1/4 unit's g_ds gave
XMSN x1n tself vss vss sg13_lv_nmos w=2.04u l=8u ng=1 ad=0.6936p as=0.6936p pd=4.76u ps=4.76u $ self sink on x1n, 16 um2 for matching

* low-pass integrator, with the shorter level shift as for the feedback terms, and common-mode feedback.
* The shorter shift's faster follower lifts each hold's crossover into the poles at t, g and s (the
* wiring on d is about as large as its capacitor), and at full scale the side whose terms carry most
* holds the integrator's own pole, g_m,out / C near 1.5 MHz, inside its hold's loop. A lead zero near
* 2 MHz in each hold takes back phase at the crossover; each femtofarad added on d costs loop gain at
* f0 and with it low-pass lag, so the capacitor grows only from 0.125 to 0.2 pF.
Xlp x1p x1n x2p x2n itun vref nbias vb vdd vss lzp lzn integrator shift_length=20u hold_cap_side=11.5u
XRZP lzp vss vss rppd w=0.5u l=64.2u b=11 $ 400 kohm in series with the p hold's 0.2 pF, zero near 2 MHz
XRZN lzn vss vss rppd w=0.5u l=64.2u b=11 $ 400 kohm in series with the n hold's 0.2 pF
Xcm x1p x1n x2p x2n vref itun nbias vb vdd vss cmfb

* band-pass output
Xebp x1p x1n vref ibp bpn vlpp vlpn iref nbias vdd vss expander_tap
XMOD bpm bpm vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ I_outn mirror input, V_GS 0.18 V at 200 nA, fast_hot
XMOK bpn bpn bpm vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode diode, wide to keep bpn low at slow_cold
XMOS bpk bpm vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ I_outn sink
XMOT ibp bpn bpk vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the output V_DS at the input's

* low-pass output into R_LP
Xelp x2p x2n vref vlpp vlpn iref nbias vdd vss expander
XRLP vlpp vss vss rppd w=1u l=58.7u b=12 $ R_LP, 200 kohm
XRLN vlpn vss vss rppd w=1u l=58.7u b=12 $ R_LP, 200 kohm

.ends
