* aarlogtune filter core
.include integrator.spice
.include splitter.spice
.include cmfb.spice
.include expander.spice

* The two splitter loops close through the ports orap and oran of filter_core_open, which the
* stability bench drives on their own. Here each is tied to its compressor gate.
.subckt filter_core iin ibp vlpp vlpn itun iref vdd vss
Xopen iin ibp vlpp vlpn itun iref vdd vss vinp vinp vinn vinn filter_core_open
.ends

* iin rests one pMOS V_SG above vss, 0.56 V at typical
.subckt filter_core_open iin ibp vlpp vlpn itun iref vdd vss orap vinp oran vinn

* current inputs
XMPR iref iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ receives I_ref from the DAC
XMPT itun itun vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ receives I_tun from the DAC
XMPB ncas iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ I_ref copy for the nMOS bias
XMNB nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ nMOS bias diode
XMNC ncas ncas nbias vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode bias diode

* V_ref, one log V_GS above a narrow diode
XMPV dtop iref vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ I_ref copy
XMVT dtop vref v1 vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ reference device, matched to the log units
XMVB v1 v1 vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sets the log source nodes near 0.3 V
XMVL vdd dtop vref vss sg13_lv_nmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ level shift and V_ref buffer
XMVK1 vref nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ follower bias, one of two units
XMVK2 vref nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ follower bias, one of two units
XCVD dtop vss cap_cmim w=25.8u l=25.8u $ 1 pF, dominant pole of the V_ref loop

* splitter and band-pass integrator
Xsplit iin orap vinp oran vinn iref vref nbias ncas vdd vss splitter
Xbp vinp vinn x1p x1n itun vref nbias vdd vss integrator
Xfbp x2n x1p itun nbias vdd vss gd_term
Xfbn x2p x1n itun nbias vdd vss gd_term

* self terms of x1
XMPS tcas itun vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ I_tun copy
XMNS tself tself vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ self-term mirror input
XMTC tcas tcas tself vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode diode
XMSP kp tself vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ I_tun sink on x1p
XMCP x1p tcas kp vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the input's
XMSN kn tself vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ I_tun sink on x1n
XMCN x1n tcas kn vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode, holds the sink V_DS at the input's

* low-pass integrator and common-mode feedback
Xlp x1p x1n x2p x2n itun vref nbias vdd vss integrator
Xcm x1p x1n x2p x2n vref itun nbias vdd vss cmfb

* band-pass output
Xebp x1p x1n vref ibp bpn vlpp vlpn iref nbias vdd vss expander_tap
XMOD bpm bpm vss vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ I_outn mirror input
XMOK bpn bpn bpm vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ cascode diode
XMOS bpk bpm vss vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ I_outn sink
XMOT ibp bpn bpk vss sg13_lv_nmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ cascode, holds the output V_DS at the input's

* low-pass output into R_LP
Xelp x2p x2n vref vlpp vlpn iref nbias vdd vss expander
XRLP vlpp vss vss rppd w=1u l=58.7u b=12 $ R_LP, 200 kohm
XRLN vlpn vss vss rppd w=1u l=58.7u b=12 $ R_LP, 200 kohm

* wire estimates
Cwitun itun vss 150f
Cwiref iref vss 150f
Cwnbias nbias vss 100f
Cwncas ncas vss 20f
Cwvref vref vss 100f
Cwdtop dtop vss 5f
Cwv1 v1 vss 5f
Cwtself tself vss 10f
Cwtcas tcas vss 10f
Cwkp kp vss 5f
Cwkn kn vss 5f
Cwbpn bpn vss 10f
Cwbpm bpm vss 5f
Cwbpk bpk vss 5f
Cwx2n x2n vss 40f
Cwx2p x2p vss 40f
.ends
