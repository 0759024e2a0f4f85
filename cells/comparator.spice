* comparator: cascoded pMOS-input pair, common-source second stage and inverter, clamped off when en is low

.subckt comparator inp inn out ibias en vdd vss

* bias from the tune_dac sink, 1 uA
XMb ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; bias diode, VSG near 0.45 V
XMt tail ibias vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.68p pd=35.04u ps=46.5u ; tail 8 uA, only while calibrating, for the ramp delay at fast_hot

* input pair, cascoded so that the first-stage output never reaches its drains
XM1 x1 inp tail vdd sg13_lv_pmos w=4u l=1.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 6 um2, offset against input capacitance on 200 kohm
XM2 x2 inn tail vdd sg13_lv_pmos w=4u l=1.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matched to XM1
XMk1 a vss x1 vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; gate at vss holds x1 near 0.5 V, 0.2 V of V_SD for XM1
XMk2 o1 vss x2 vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; matched to XMk1

* mirror load
XM3 a a vss vss sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 36 um2, V_GS near 0.31 V leaves the cascodes their headroom
XM4 o1 a vss vss sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; matched to XM3

* Once o2 is low, XMq holds o1 about one V_GS above it. Without it o1 rises until
* the cascode and XM2 leave saturation, and the pair's current then swings back into a.
XMq o1 o1 o2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; o1 clamp, off while o2 is above o1

* second stage, biased from a replica of XM5 on the mirror node
XM5 o2 o1 vss vss sg13_lv_nmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; small for a light o1
XM6 o2 pd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; copy of XMpd
XM5r pd a vss vss sg13_lv_nmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; replica of XM5 at V_GS = a, so o2 trips at o1 = a at every corner
XMpd pd pd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; about 1 uA

* output inverter
XMon out o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMop out o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* disable: bias gates to vdd, a and o1 to vss, inverter input to vdd so out is low
XMenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMenp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMcb ibias en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias clamp
XMcp pd en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; second-stage bias clamp
XMc1 o1 enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; first stage clamp
XMca a enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; mirror clamp
XMc2 o2 en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; inverter input clamp

* wire estimates
Cwibias ibias vss 5f
Cwtail tail vss 3f
Cwx1 x1 vss 2f
Cwx2 x2 vss 2f
Cwa a vss 3f
Cwo1 o1 vss 3f
Cwpd pd vss 2f
Cwo2 o2 vss 3f
Cwenb enb vss 2f
.ends comparator
