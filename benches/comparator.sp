comparator bench: step and ramp delay at the decision common mode, idle current with en low

.include cells/comparator.spice

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* low-pass side: expander currents into the core's 200 kohm R_LP pair. With the five-thirty-seconds band-pass
* tap each side carries 625 nA when the comparator decides, so the inputs rest at 125 mV (the crossings of
* vlpp and vlpn in the calibrate run sit at 125 mV at typical and 120 mV at slow_cold).
* Steps of +-5 mV at 15 us and 20 us, ramps of 87 mV/us differential through zero at 30.6 us and 36.6 us,
* then both sides equal from 40.5 us, where the comparator must sit still at its balance.
Ip 0 inp PWL(0 600n 15u 600n 15.005u 650n 20u 650n 20.005u 600n 25u 600n 25.5u 494.5n
+ 30u 494.5n 31.2u 755.5n 36u 755.5n 37.2u 494.5n 40u 494.5n 40.5u 625n)
In 0 inn PWL(0 625n 25u 625n 25.5u 755.5n 30u 755.5n 31.2u 494.5n 36u 494.5n 37.2u 755.5n
+ 40u 755.5n 40.5u 625n)
XRp inp 0 0 rppd w=1u l=58.7u b=12
XRn inn 0 0 rppd w=1u l=58.7u b=12

* drains of the low-pass expander and tap mirrors on each input, held off, for their capacitance
XMep inp vdd vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMtp inp vdd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMen inn vdd vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMtn inn vdd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Cwp inp 0 10f
Cwn inn 0 10f

* bias sink from tune_dac (a cascoded drain, so no shunt resistance), on only while en is high
Ib ibias 0 PWL(0 0 5u 0 5.01u 1u 45u 1u 45.01u 0)
Cb ibias 0 50f

* enable through a kit buffer, as in the top cell
Ven en_drv 0 PWL(0 0 5u 0 5.01u {vdd} 45u {vdd} 45.01u 0)
Ren en_drv en_in 1k
Xben en en_in vdd 0 sg13g2_buf_1

Xdut inp inn out ibias en vdda 0 comparator

* next stage: buffer into the synchroniser
Xbout out_b out vdd 0 sg13g2_buf_1
Cout out_b 0 3f

* trtol=1 and a 2 ns step limit, so that gear does not damp an oscillation at balance away
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1

op
let iop = -i(vdda) * 1e9
echo "idle_current_op_na = $&iop"

tran 0.5n 46u 0 2n
let half = v(vdd)[0] / 2
let vd = v(inp) - v(inn)
meas tran vcm avg v(inn) from=14u to=15u
let vcm_mv = vcm * 1e3
echo "input_common_mode_mv = $&vcm_mv"

* Delays run from the zero crossing at the comparator's own pins. The lag of R_LP and the pins'
* capacitance behind the expander current belongs to the low-pass path, whose lag row counts it.
meas tran vd_step_rise when vd=0 rise=1 from=15u to=16u
meas tran vd_step_fall when vd=0 fall=1 from=20u to=21u
meas tran vd_ramp_rise when vd=0 rise=1 from=30u to=32u
meas tran vd_ramp_fall when vd=0 fall=1 from=36u to=38u
let lag_ns = (vd_ramp_rise - 30.6u) * 1e9
echo "input_lag_ns = $&lag_ns"

* 10 mV steps
meas tran trise when v(out)=$&half rise=1 from=15u to=19u
meas tran tfall when v(out)=$&half fall=1 from=20u to=24u
let drise = (trise - vd_step_rise) * 1e9
let dfall = (tfall - vd_step_fall) * 1e9
echo "delay_ns = $&drise"
echo "delay_ns = $&dfall"

* 87 mV/us ramps
meas tran trr when v(out)=$&half rise=1 from=30u to=32u
meas tran trf when v(out)=$&half fall=1 from=36u to=38u
let rrise = (trr - vd_ramp_rise) * 1e9
let rfall = (trf - vd_ramp_fall) * 1e9
echo "ramp_delay_ns = $&rrise"
echo "ramp_delay_ns = $&rfall"

* no second edge after any crossing
let after_step_rise = trise + 5n
let after_step_fall = tfall + 5n
let after_ramp_rise = trr + 5n
let after_ramp_fall = trf + 5n
meas tran step_rise_low min v(out) from=$&after_step_rise to=20u
meas tran step_fall_high max v(out) from=$&after_step_fall to=25u
meas tran ramp_rise_low min v(out) from=$&after_ramp_rise to=36u
meas tran ramp_fall_high max v(out) from=$&after_ramp_fall to=40u
echo "output_after_rising_edges_v = $&step_rise_low $&ramp_rise_low"
echo "output_after_falling_edges_v = $&step_fall_high $&ramp_fall_high"

* ripple and output swing at balance
meas tran balance_high max vd from=42u to=44.9u
meas tran balance_low min vd from=42u to=44.9u
let ripple_mv = (balance_high - balance_low) * 1e3
echo "balance_ripple_mv = $&ripple_mv"
meas tran out_high max v(out) from=42u to=44.9u
meas tran out_low min v(out) from=42u to=44.9u
let out_swing = out_high - out_low
echo "balance_output_swing_v = $&out_swing"

* the same edges from the expander current's own step and crossing
let source_rise = (trise - 15.0025u) * 1e9
let source_fall = (tfall - 20.0025u) * 1e9
let source_ramp_rise = (trr - 30.6u) * 1e9
let source_ramp_fall = (trf - 36.6u) * 1e9
echo "delay_from_source_ns = $&source_rise"
echo "delay_from_source_ns = $&source_fall"
echo "ramp_delay_from_source_ns = $&source_ramp_rise"
echo "ramp_delay_from_source_ns = $&source_ramp_fall"

* supply current, enabled and idle
meas tran ion avg i(vdda) from=10u to=14u
let ionn = -ion * 1e9
echo "active_current_na = $&ionn"
tran 10n 1.05m 0 1u
meas tran idle avg i(vdda) from=0.1m to=1.05m
let idlen = -idle * 1e9
echo "idle_current_na = $&idlen"
.endc
.end
