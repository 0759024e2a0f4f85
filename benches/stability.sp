filter_core loop stability, splitter loops, follower holds and common-mode feedback
.include ../cells/filter_core.spice
.include ../cells/tune_dac.spice
.include cells/input_switch.spice
* Newton from the start never converges on this core, so the operating point goes straight to gmin stepping.
.option method=gear reltol=1e-4 trtol=1 noopiter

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
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 0 1k
Rtrim4 trim4 0 1k
Rtrim5 trim5 0 1k
Rtrim6 trim6 0 1k
Vcal cal_drive 0 dc 0
Rcal cal_en cal_drive 1k
Xdac ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 itun iref iin vdd vlpp vlpn vdd 0 tune_dac

* input, Norton source of 10 Mohm || 2 pF behind the input switch. The switch is closed after done
* and open during the calibration, when the tone's edge filter hangs on iin instead. The loop levels
* go straight into the core's input node, so that they reach it in both states.
Iin 0 pin dc 0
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

* Inner loops are reached only by current injection into named nodes and read at named nodes, so
* that the same deck serves the drawn core. Each injection is 0 A at DC.
Ih1 0 xdut.xbp.sp dc 0 ac 0
Ih2 0 xdut.xbp.sn dc 0 ac 0
Ih3 0 xdut.xlp.sp dc 0 ac 0
Ih4 0 xdut.xlp.sn dc 0 ac 0
Ih5 0 xdut.xfbp.s dc 0 ac 0
Ih6 0 xdut.xfbn.s dc 0 ac 0
Ih7 0 xdut.xrep.s dc 0 ac 0
Ih8 0 xdut.xcm.s dc 0 ac 0
Eh1 g1 0 xdut.xbp.xholdp.g 0 1
Eh2 g2 0 xdut.xbp.xholdn.g 0 1
Eh3 g3 0 xdut.xlp.xholdp.g 0 1
Eh4 g4 0 xdut.xlp.xholdn.g 0 1
Eh5 g5 0 xdut.xfbp.xhold.g 0 1
Eh6 g6 0 xdut.xfbn.xhold.g 0 1
Eh7 g7 0 xdut.xrep.xhold.g 0 1
Eh8 g8 0 xdut.xcm.xhold.g 0 1
Icmp1 0 xdut.x1p dc 0 ac 0
Icmn1 0 xdut.x1n dc 0 ac 0
Icmp2 0 xdut.x2p dc 0 ac 0
Icmn2 0 xdut.x2n dc 0 ac 0
Ecm1 cm1 0 vol='(v(xdut.x1p) + v(xdut.x1n))/2'
Ecm2 cm2 0 vol='(v(xdut.x2p) + v(xdut.x2n))/2'

* ngspice's own start fails at +2 uA at slow_cold on the drawn core, and its transient fallback ramps
* the sources up into a state with the core off. The normal state is there (a DC sweep of the input
* reaches it), so V_ref and the integrator nodes start near their levels at rest.
.nodeset v(xdut.vref)=0.4 v(xdut.x1p)=0.4 v(xdut.x1n)=0.4 v(xdut.x2p)=0.4 v(xdut.x2n)=0.4

.control
set num_threads=1

* vectors read by the figures, and nothing else
save orap vinp oran vinn vinjp#branch vinjn#branch g1 g2 g3 g4 g5 g6 g7 g8 cm1 cm2

* Splitter loops by Middlebrook's double injection at the ORA output, after done and while calibrating: T_v = -v(y)/v(x) with the
* voltage source driven, T_i = -i_y/i_x with the current source driven, and
* T = (T_v T_i - 1)/(T_v + T_i + 2), exact for a single loop whatever the impedances at the break.
* The sweep stops at 100 MHz, over 25 times the highest crossover seen, and a loop without a crossing
* in the sweep fails. Only the crossover and its phase are read, and 20 points a decade give them
* within 0.1 deg of 40 at all three corners.
let vhigh = @vdd[dc]
foreach state 0 1
  let vcal = $state * vhigh
  alter vcal dc = $&vcal
  foreach level 0 2u -2u
    alter ilevel dc = $level
    foreach side p n
      alter vinj$side ac = 1
      ac dec 20 1k 100meg
      let tv = -v(ora$side)/v(vin$side)
      set vplot = $curplot
      alter vinj$side ac = 0
      alter iinj$side ac = 1
      ac dec 20 1k 100meg
      alter iinj$side ac = 0
      let ti = -i(vinj$side)/(i(vinj$side) + 1)
      let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
      let tm = abs(t)
      let fu = 0
      meas ac fu when tm=1 fall=1
      let tph = cph(t)
      let pm = -1000
      if fu > 0
        meas ac phu find tph at=fu
        let pm = 180 + phu * 180 / pi
      else
        echo "* no unity-gain crossing in the sweep, so the loop fails"
      end
      echo "* splitter loop $side at i_in = $level, cal_en $state, unity gain at $&fu Hz"
      echo "phase_margin_deg = $&pm"
      destroy $vplot
      destroy $curplot
    end
  end
  alter ilevel dc = 0
end
alter vcal dc = 0

* Follower holds (fvf_cas) by their closed-loop response at the same frozen points. A current into
* the held node s is read at the shunt's gate g, which drives the loop's only return into s, so
* v(g)/i = T/(1 + T)/g_m. Scaled to 1 at 10 kHz, where T is above 100, it gives T = H/(1 - H). The
* figure is the lower of that loop's margin and the bound 2 asin(1/(2 M)) from the peak M of H,
* which no loop with that peak can beat. Against a broken loop at typical it read 0.1 deg above
* to 0.4 deg below.
* The holds are checked with cal_en high only. With cal_en low every hold read within 0.6 deg of
* it at typical, slow_cold and fast_hot on the extracted core, and the least hold margin at typical
* comes with cal_en high.
set hold_states = ( 1 )
foreach state $hold_states
  let vcal = $state * vhigh
  alter vcal dc = $&vcal
  foreach level 0 2u -2u
    alter ilevel dc = $level
    foreach k 1 2 3 4 5 6 7 8
      alter ih$k ac = 1
      ac dec 40 10k 1g
      alter ih$k ac = 0
      let hm = mag(v(g$k))
      let hlow = 0
      meas ac hlow find hm at=10k
      let fu = 0
      let peak = 0
      let pm = -1000
      if hlow > 0
        let hn = v(g$k) / hlow
        let te = hn / (1 - hn)
        let tm = mag(te)
        meas ac fu when tm=1 fall=1 from=10k
        let hnm = mag(hn)
        meas ac peak max hnm from=10k to=1g
      end
      if fu > 0
        let tph = cph(te)
        meas ac phu find tph at=fu
        let pm = 180 + phu * 180 / pi
        let pm = pm - 360 * floor((pm + 180) / 360)
      else
        echo "* no unity-gain crossing in the sweep, so the hold fails"
      end
      if peak > 0.5
        let x = 1 / (2 * peak)
        let pmb = 2 * atan(x / sqrt(1 - x^2)) * 180 / pi
        let pm = pm - (pm gt pmb) * (pm - pmb)
      else
        echo "* no peak read, so the hold fails"
        let pm = -1000
      end
      echo "* follower hold $k at i_in = $level, cal_en $state, unity gain at $&fu Hz, peak $&peak"
      echo "phase_margin_deg = $&pm"
      * the low-pass integrator's holds (3 and 4) at both full-scale extremes, once more as a row of their own
      if $k ge 3
        if $k le 4
          if $level ne 0
            echo "lowpass_hold_margin_deg = $&pm"
          end
        end
      end
      destroy $curplot
    end
  end
  alter ilevel dc = 0
end
alter vcal dc = 0

* Common-mode feedback by the admittance of each integrator's capacitor node to a common-mode
* current, at the same points. The loop closes around the capacitor, so T = Y/(j w C) - 1, with C
* read from Y at 20 MHz where the sinks and terms have no gain left. T holds the GD self terms as
* well, which share the node and cannot be split from the sinks without a break.
foreach level 0 2u -2u
  alter ilevel dc = $level
  foreach node 1 2
    alter icmp$node ac = 1
    alter icmn$node ac = 1
    ac dec 40 1k 100meg
    alter icmp$node ac = 0
    alter icmn$node ac = 0
    let y = 1 / v(cm$node)
    let w = 2 * pi * real(frequency)
    let cw = imag(y) / w
    let cnode = 0
    meas ac cnode find cw at=20meg
    let fu = 0
    let peak = 0
    let pm = -1000
    if cnode > 0
      let s = j(w) * cnode / y
      let te = 1 / s - 1
      let tm = mag(te)
      meas ac fu when tm=1 fall=1
      let sm = mag(s)
      meas ac peak max sm from=1k to=100meg
    end
    if fu > 0
      let tph = cph(te)
      meas ac phu find tph at=fu
      let pm = 180 + phu * 180 / pi
      let pm = pm - 360 * floor((pm + 180) / 360)
    else
      echo "* no unity-gain crossing in the sweep, so the loop fails"
    end
    if peak > 0.5
      let x = 1 / (2 * peak)
      let pmb = 2 * atan(x / sqrt(1 - x^2)) * 180 / pi
      let pm = pm - (pm gt pmb) * (pm - pmb)
    else
      echo "* no peak read, so the loop fails"
      let pm = -1000
    end
    echo "* common-mode feedback on x$node at i_in = $level, C $&cnode F, unity gain at $&fu Hz, peak of 1/(1 + T) $&peak"
    echo "phase_margin_deg = $&pm"
    destroy $curplot
  end
end
alter ilevel dc = 0
.endc
.end
