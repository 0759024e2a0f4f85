filter_core loop stability, splitter loops and common-mode feedback
.include ../cells/filter_core.spice
.include ../cells/tune_dac.spice
.include cells/input_switch.spice
.option method=gear reltol=1e-4 trtol=1
.param vdd=1.2

* supply and bench sources
Vdd vdd 0 dc {vdd}
Vmid mid 0 dc {vdd/2}

* bias reference into the DAC, a Norton source of 1 uA behind 10 Mohm || 2 pF
Ibias 0 ibias dc 1u
Rbias ibias 0 10meg
Cbias ibias 0 2p

* DAC at code 31, its logic inputs held through 1 kohm
Rc0 code0 vdd 1k
Rc1 code1 vdd 1k
Rc2 code2 vdd 1k
Rc3 code3 vdd 1k
Rc4 code4 vdd 1k
Rc5 code5 0 1k
Rtrial trial 0 1k
Rtonep tone_p 0 1k
Rtonen tone_n 0 1k
Vcal cal_drive 0 dc 0
Rcal cal_en cal_drive 1k
Xdac ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en itun iref iin vdd vdd 0 tune_dac

* input, Norton source of 10 Mohm || 2 pF behind the input switch. The switch is closed after done
* and open during the calibration, when the tone's edge filter hangs on iin instead. The loop levels
* go straight into the core's input node, so that they reach it in both states.
Iin 0 pin dc 0 sin(0 0 42k 0 0 0)
Rin pin 0 10meg
Cin pin 0 2p
Xswitch pin iin cal_en vdd 0 input_switch
Ilevel 0 iin dc 0

* band-pass load
XRL ibp mid 0 rppd w=1u l=47.5u b=3
CL ibp mid 1p

* Both splitter loops are opened at the ORA outputs. Each injection pair is 0 V and 0 A at DC,
* so the operating point is that of the closed core, and only one pair is driven per AC run.
Xdut iin ibp vlpp vlpn itun iref vdd 0 orap vinp oran vinn filter_core
Vinjp orap vinp dc 0 ac 0
Iinjp 0 vinp dc 0 ac 0
Vinjn oran vinn dc 0 ac 0
Iinjn 0 vinn dc 0 ac 0

* common-mode steps into both low-pass capacitor nodes
Icmp 0 xdut.x2p pwl(0 0 1 0)
Icmn 0 xdut.x2n pwl(0 0 1 0)

.control
set num_threads=1

* Splitter loops by Middlebrook's double injection at the ORA output, after done and while calibrating: T_v = -v(y)/v(x) with the
* voltage source driven, T_i = -i_y/i_x with the current source driven, and
* T = (T_v T_i - 1)/(T_v + T_i + 2), exact for a single loop whatever the impedances at the break.
let vhigh = @vdd[dc]
foreach state 0 1
  let vcal = $state * vhigh
  alter vcal dc = $&vcal
  foreach level 0 2u -2u
    alter ilevel dc = $level
    foreach side p n
      alter vinj$side ac = 1
      ac dec 40 1k 1g
      let tv = -v(ora$side)/v(vin$side)
      set vplot = $curplot
      alter vinj$side ac = 0
      alter iinj$side ac = 1
      ac dec 40 1k 1g
      alter iinj$side ac = 0
      let ti = -i(vinj$side)/(i(vinj$side) + 1)
      let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
      let tm = abs(t)
      meas ac fu when tm=1 fall=1
      let tph = cph(t)
      meas ac phu find tph at=fu
      let pm = 180 + phu * 180 / pi
      echo "* splitter loop $side at i_in = $level, cal_en $state, unity gain at $&fu Hz"
      echo "phase_margin_deg = $&pm"
    end
  end
  alter ilevel dc = 0
end
alter vcal dc = 0

* Common-mode feedback: 5 nA steps into both low-pass capacitors, at rest and at the x2 and x1
* extremes of a settled 2 uA tone at 42 kHz (9 and 9.25 periods). The tone run without the step is
* subtracted, and the overshoot of the common-mode voltage gives zeta and so the phase margin of
* the equivalent second-order loop. A response without overshoot is reported at zeta = 1.
foreach point 0 214.286u 220.238u
  if $point = 0
    alter @iin[sin] = [ 0 0 42k 0 0 0 ]
    let time = 20u
  else
    alter @iin[sin] = [ 0 2u 42k 0 0 0 ]
    let time = $point
  end
  set tstep = $&time
  let time = $tstep + 10n
  set trise = $&time
  let time = $tstep - 2u
  set tfrom = $&time
  let time = $tstep - 1u
  set tbase = $&time
  let time = $tstep + 8u
  set tlate = $&time
  let time = $tstep + 10u
  set tstop = $&time

  alter @icmp[pwl] = [ 0 0 1 0 ]
  alter @icmn[pwl] = [ 0 0 1 0 ]
  tran 20n $tstop $tfrom 100n
  let cm = v(xdut.x2p) + v(xdut.x2n)
  linearize cm
  set refplot = $curplot
  alter @icmp[pwl] = [ 0 0 $tstep 0 $trise 5n ]
  alter @icmn[pwl] = [ 0 0 $tstep 0 $trise 5n ]
  tran 20n $tstop $tfrom 100n
  let cm = v(xdut.x2p) + v(xdut.x2n)
  linearize cm
  let d = cm - {$refplot}.cm
  meas tran base avg d from=$tfrom to=$tbase
  meas tran final avg d from=$tlate to=$tstop
  meas tran peak max d from=$tstep to=$tstop
  let over = (peak - final) / (final - base)
  let over = over + (over lt 1e-6) * (1e-6 - over)
  let lnm = ln(over)
  let zeta = -lnm / sqrt(pi^2 + lnm^2)
  let zeta = zeta - (zeta gt 1) * (zeta - 1)
  let pm = atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2)) * 180 / pi
  echo "* common-mode feedback, step at $tstep s, overshoot $&over, zeta $&zeta"
  echo "phase_margin_deg = $&pm"
end
.endc
.end
