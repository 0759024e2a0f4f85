* input switch: the sensor is parked on vss while the calibration tone runs

.subckt input_switch pin core cal_en vdd vss

* enable inverter
XMin cal_n cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMip cal_n cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* transmission gate, closed after done; kOhms in series with a Mohm source cost nothing
XMpn pin cal_n mid vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; long enough for pA leakage when open
XMpp pin cal_en mid vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; twice the nMOS for a flat on-resistance

* series resistor, so the splitter loop never sees the source's own 2 pF above a few hundred kHz
XRiso mid core vss rppd w=0.5u l=196u ; 100 kohm, 1% of a 10 Mohm source

* park, so the source does not float while it is cut off
XMpark pin cal_en vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire estimates
Cwpin pin vss 5f
Cwcore core vss 5f
Cwmid mid vss 3f
Cwcal cal_n vss 2f
.ends input_switch
