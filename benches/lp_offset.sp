aarlogtune low-pass offset under the calibration tone
.include cells/aarlogtune.spice
.option method=gear reltol=1e-4 trtol=1
.param tclk={1/252k}

* supply, bias reference and the parked sensor
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc 1u
Rbias ibias 0 10meg
Cbias ibias 0 2p
Iin 0 iin dc 0
Rin iin 0 10meg
Cin iin 0 2p

* band-pass load, 50 kohm rppd and 1 pF to vdd/2
Vmid mid 0 dc {vdd/2}
XRload ibp mid 0 rppd w=0.5u l=98u
Cload ibp mid 1p

* Held code 22, the one nearest 42 kHz at typical, during a trial, with the trim at zero; logic pins
* through 1 kohm
Vhi hi 0 dc {vdd}
Rc0 code0 0 1k
Rc1 code1 hi 1k
Rc2 code2 hi 1k
Rc3 code3 0 1k
Rc4 code4 hi 1k
Rc5 code5 0 1k
Rtrial trial hi 1k
Rcal cal_en hi 1k
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 0 1k
Rtrim4 trim4 0 1k
Rtrim5 trim5 0 1k
Rtrim6 trim6 0 1k
Ccmp cmp 0 5f

* tone 0,+,+,0,-,- at one clock a state, 10 ns edges as tune_sar's registers give them
Vtonep tone_p_drive 0 pulse(0 {vdd} {tclk} 10n 10n {2*tclk-10n} {6*tclk})
Vtonen tone_n_drive 0 pulse(0 {vdd} {4*tclk} 10n 10n {2*tclk-10n} {6*tclk})
Rtonep tone_p_drive tone_p 1k
Rtonen tone_n_drive tone_n 1k

Xtop iin ibp ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp vdd 0 aarlogtune

.save v(xtop.vlpp) v(xtop.vlpn) v(xtop.iin_core) v(tone_p) v(tone_n)

.control
set num_threads=1

* One period settles and the DC is taken over the second. What is left of the start transient
* (about 17 nA at typical) is the same in every sample, so it moves the mean and not the sigma.
let period = 6 / 252k
let tstop = 2 * period
let tfrom = 1 * period
set tstop = $&tstop
set tfrom = $&tfrom
tran 10n $tstop 0 50n
let vd = v(xtop.vlpp) - v(xtop.vlpn)
meas tran vmean avg vd from=$tfrom to=$tstop
meas tran vmax max vd from=$tfrom to=$tstop
meas tran vmin min vd from=$tfrom to=$tstop

* referred to the low-pass current through one 200 kohm R_LP
let offset = vmean / 200k * 1e9
let amplitude = (vmax - vmin) / 2 / 200k * 1e9
echo "offset_na = $&offset"
echo "amplitude_na = $&amplitude"
.endc
.end
