comparator bench: step and ramp delay at the low-pass common mode, idle current with en low

.include cells/comparator.spice

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* low-pass side: expander currents into the 200 kohm R_LP pair (rppd), 40 mV at rest
* steps of +-5 mV at 15 us and 20 us, ramps of 87 mV/us differential through zero at 30.6 us and 36.6 us
Ip 0 inp PWL(0 175n 15u 175n 15.005u 225n 20u 225n 20.005u 175n 25u 175n 25.5u 69.5n
+ 30u 69.5n 31.2u 330.5n 36u 330.5n 37.2u 69.5n 40u 69.5n 40.5u 175n)
In 0 inn PWL(0 200n 25u 200n 25.5u 330.5n 30u 330.5n 31.2u 69.5n 36u 69.5n 37.2u 330.5n
+ 40u 330.5n 40.5u 200n)
XRp inp 0 0 rppd w=0.5u l=384u
XRn inn 0 0 rppd w=0.5u l=384u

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

.option method=gear reltol=1e-4
.control
set num_threads=1

op
let iop = -i(vdda) * 1e9
echo "idle_current_op_na = $&iop"

tran 1n 1.05m 0 20n
let half = v(vdd)[0] / 2
meas tran trise when v(out)=$&half rise=1 from=15u to=19u
meas tran tfall when v(out)=$&half fall=1 from=20u to=24u
let drise = (trise - 15.0025u) * 1e9
let dfall = (tfall - 20.0025u) * 1e9
echo "delay_ns = $&drise"
echo "delay_ns = $&dfall"
meas tran trr when v(out)=$&half rise=1 from=30u to=32u
meas tran trf when v(out)=$&half fall=1 from=36u to=38u
let rrise = (trr - 30.6u) * 1e9
let rfall = (trf - 36.6u) * 1e9
echo "ramp_delay_ns = $&rrise"
echo "ramp_delay_ns = $&rfall"
meas tran ion avg i(vdda) from=10u to=14u
let ionn = -ion * 1e9
echo "active_current_na = $&ionn"
meas tran idle avg i(vdda) from=0.1m to=1.05m
let idlen = -idle * 1e9
echo "idle_current_na = $&idlen"
.endc
.end
