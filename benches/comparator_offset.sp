comparator offset: slow differential ramp up and down about the 125 mV decision common mode

.include cells/comparator.spice

Vdd vdd 0 {vdd}

* expander currents into the core's R_LP pair, 625 nA a side at the crossing,
* differential -12 mV to +12 mV and back at 0.24 mV/us
Ip 0 inp PWL(0 595n 5u 595n 105u 655n 205u 595n)
In 0 inn PWL(0 655n 5u 655n 105u 595n 205u 655n)
XRp inp 0 0 rppd w=1u l=58.7u b=12
XRn inn 0 0 rppd w=1u l=58.7u b=12

* drains of the low-pass expander and tap mirrors on each input, held off
XMep inp vdd vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMtp inp vdd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMen inn vdd vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMtn inn vdd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Cwp inp 0 10f
Cwn inn 0 10f

* bias sink from tune_dac
Ib ibias 0 1u
Cb ibias 0 50f

Ven en_drv 0 {vdd}
Ren en_drv en_in 1k
Xben en en_in vdd 0 sg13g2_buf_1

Xdut inp inn out ibias en vdd 0 comparator

Xbout out_b out vdd 0 sg13g2_buf_1
Cout out_b 0 3f

.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
tran 10n 205u 0 50n
let half = v(vdd)[0] / 2
let vd = v(inp) - v(inn)
meas tran vup find vd when v(out)=$&half rise=1 from=5u to=105u
meas tran vdown find vd when v(out)=$&half fall=1 from=105u to=205u
let offset = (vup + vdown) / 2 * 1e3
echo "offset_mv = $&offset"
let hyst = (vup - vdown) * 1e3
echo "trip_spread_mv = $&hyst"
.endc
.end
