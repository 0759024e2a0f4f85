* comparator: pMOS-input pair, common-source second stage and inverter, clamped off when en is low

.subckt comparator inp inn out ibias en vdd vss

* bias from the tune_dac sink, 1 uA
XMb ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; bias diode, VSG near 0.45 V
XMt tail ibias vdd vdd sg13_lv_pmos w=24u l=2u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u ; tail 6 uA, only while calibrating, for the ramp delay at slow_cold

* input pair and mirror load
XM1 a inp tail vdd sg13_lv_pmos w=4u l=1.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 6 um2, offset against input capacitance on 200 kohm
XM2 o1 inn tail vdd sg13_lv_pmos w=4u l=1.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matched to XM1
XM3 a a vss vss sg13_lv_nmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; long, low gm/I so its mismatch refers small
XM4 o1 a vss vss sg13_lv_nmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; matched to XM3

* second stage
XM5 o2 o1 vss vss sg13_lv_nmos w=1.3u l=1u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; short for a light o1, W set for zero offset at typical
XM6 o2 ibias vdd vdd sg13_lv_pmos w=24u l=2u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u ; 6 uA

* output inverter
XMon out o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMop out o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* disable: bias gates to vdd, o1 to vss, inverter input to vdd so out is low
XMenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMenp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMcb ibias en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias clamp
XMc1 o1 enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; first stage clamp
XMca a enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; mirror clamp
XMc2 o2 en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; inverter input clamp

* wire estimates
Cwibias ibias vss 5f
Cwtail tail vss 3f
Cwa a vss 3f
Cwo1 o1 vss 3f
Cwo2 o2 vss 3f
Cwenb enb vss 2f
.ends comparator
