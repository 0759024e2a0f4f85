comparator offset: slow differential ramp up and down about the 40 mV common mode

.include cells/comparator.spice

Vdd vdd 0 {vdd}

* expander currents into the R_LP pair, differential -12 mV to +12 mV and back at 0.24 mV/us
Ip 0 inp PWL(0 170n 5u 170n 105u 230n 205u 170n)
In 0 inn PWL(0 230n 5u 230n 105u 170n 205u 230n)
XRp inp 0 0 rppd w=0.5u l=384u
XRn inn 0 0 rppd w=0.5u l=384u

* bias sink from tune_dac
Ib ibias 0 1u
Cb ibias 0 50f

Ven en_drv 0 {vdd}
Ren en_drv en_in 1k
Xben en en_in vdd 0 sg13g2_buf_1

Xdut inp inn out ibias en vdd 0 comparator

Xbout out_b out vdd 0 sg13g2_buf_1
Cout out_b 0 3f

.option method=gear reltol=1e-4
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
