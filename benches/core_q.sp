filter_core alone, band-pass Q at a fixed tuning current
.include ../cells/filter_core.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* tuning and reference currents drawn out of the core's pMOS diodes, as the DAC's outputs draw them
Itun itun 0 dc 190n
Ctun itun 0 0.5p
Iref iref 0 dc 200n
Cref iref 0 0.5p

* sensor, a Norton source of 10 Mohm || 2 pF
Iin 0 iin dc 0 ac 1
Rin iin 0 10meg
Cin iin 0 2p

* splitter loops closed as at the top
Xdut iin ibp vlpp vlpn itun iref vdd 0 vinp vinp vinn vinn filter_core

* band-pass load, 50 kohm rppd and 1 pF to vdd/2
Vsense ibp load 0
XRload load mid 0 rppd w=0.5u l=98u
Cload ibp mid 1p

.control
set num_threads=1
ac dec 200 5k 400k
let gain = abs(i(vsense))
meas ac peak max gain
let edge = peak / sqrt(2)
meas ac low when gain=edge rise=1
meas ac high when gain=edge fall=1
let f0 = sqrt(low * high)
let q = f0 / (high - low)
let f0_khz = f0 / 1e3
echo "q = $&q"
echo "f0_khz = $&f0_khz"
.endc
.end
