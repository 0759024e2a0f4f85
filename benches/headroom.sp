aarlogtune headroom at full-scale tones and under the calibration tone
.include $ROOT/cells/aarlogtune.spice
.option method=gear reltol=1e-4 trtol=1

* supply and bench sources
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid vss {vdd/2}

* bias reference into the DAC, a Norton source of 1 uA behind 10 Mohm || 2 pF
Ibias vss ibias 1u
Rbias ibias vss 10meg
Cbias ibias vss 2p

* sensor, a Norton source of 10 Mohm || 2 pF, set per condition
Iin vss iin sin(0 2u 42k 0 0 0)
Rin iin vss 10meg
Cin iin vss 2p

* At the core's input, 0 A at DC: a probe for the small-signal run, and the offset that puts the
* low-pass state at its steady-state value at t = 0, removed over the first 100 ns.
Iprobe vss xtop.iin_core dc 0 ac 0
Istart vss xtop.iin_core pwl(0 0 100n 0)

* band-pass load, 50 kohm rppd and 1 pF to vdd/2
XRload ibp mid vss rppd w=0.5u l=98u
Cload ibp mid 1p

* Logic pins through 1 kohm, each condition setting the gains. The tone runs 0,+,+,0,-,- at one state
* per 252 kHz clock, as tune_sar drives it.
Ecode0 code0_drive vss vdd vss 0
Ecode1 code1_drive vss vdd vss 0
Ecode2 code2_drive vss vdd vss 0
Ecode3 code3_drive vss vdd vss 0
Ecode4 code4_drive vss vdd vss 0
Ecode5 code5_drive vss vdd vss 0
Ecal cal_en_drive vss vdd vss 0
Etone tone_drive vss vdd vss 0
Vplus plus_state vss PULSE(0 1 3.968u 10n 10n 7.927u 23.81u)
Vminus minus_state vss PULSE(0 1 15.873u 10n 10n 7.927u 23.81u)
Btonep tone_p_drive vss v = v(tone_drive) * v(plus_state)
Btonen tone_n_drive vss v = v(tone_drive) * v(minus_state)
Rcode0 code0_drive code0 1k
Rcode1 code1_drive code1 1k
Rcode2 code2_drive code2 1k
Rcode3 code3_drive code3 1k
Rcode4 code4_drive code4 1k
Rcode5 code5_drive code5 1k
Rtrial trial vss 1k
Rtonep tone_p_drive tone_p 1k
Rtonen tone_n_drive tone_n 1k
Rcal cal_en_drive cal_en 1k
Rtrim0 trim0 vss 1k
Rtrim1 trim1 vss 1k
Rtrim2 trim2 vss 1k
Rtrim3 trim3 vss 1k
Rtrim4 trim4 vss 1k
Rtrim5 trim5 vss 1k
Rtrim6 trim6 vss 1k
Ccmp cmp vss 5f

Xtop iin ibp ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp vdd vss aarlogtune

* temperature, for Ut
Btemp tsense vss v = temper
Rtemp tsense vss 1meg

.control
set num_threads=1
set cmp = xtop.xcmp

* The core's inner nets carry the names of its extraction, where x1/n becomes x1_n.

* Conditions, one a line: name, group, code, sensor frequency, sensor amplitude, cal_en, test tone,
* start and settling time. Each is judged over one period of 42 or 30 kHz after its settling time, and
* the period before it is printed as a check that the stacks have settled. Under the tone the comparator
* decides at its lowest common mode at code 0, where the tone reaches the comparator smallest, and at its
* highest at the code nearest 42 kHz (the largest band-pass tap) or at code 63 (the largest low-pass swing).
* The comparator is judged only where it decides under the tone, not held at balance with the tone off.
*
* A start "steady" begins the transient on the steady state of the tone's fundamental, from a
* small-signal run at the same code and cal_en: the stimulus is shifted so that the band-pass state
* crosses zero at t = 0, and Istart sets the low-pass state at the operating point. The slow filter
* mode (time constant 1/(pi f0) at Q = 1, tens of microseconds at code 0) then starts near rest
* instead of at the tone's amplitude. Code 63 settles within a period from rest, which a start "rest"
* keeps. Even from this start, the full-scale runs at code 0 still moved by up to 4 mV from their first
* period to their second, so they settle for two periods.
*
* The full-scale runs take steps of up to 100 ns, over 230 a period, with trtol = 1 setting the step
* wherever the waveform asks for less. The tone runs keep 50 ns, so that the few hundred nanoseconds
* in which the comparator decides hold enough time points.
set conditions = ( )
set conditions = ( $conditions full_scale_42k_code0 full 0 42k 2u 0 0 steady 47.62u )
set conditions = ( $conditions full_scale_30k_code0 full 0 30k 2u 0 0 steady 66.67u )
set conditions = ( $conditions full_scale_42k_code63 full 63 42k 2u 0 0 rest 23.81u )
set conditions = ( $conditions full_scale_30k_code63 full 63 30k 2u 0 0 rest 33.33u )
set conditions = ( $conditions tone_code0 tone 0 42k 0 1 1 steady 23.81u )
set conditions = ( $conditions tone_code32 tone 32 42k 0 1 1 steady 23.81u )
set conditions = ( $conditions tone_code63 tone 63 42k 0 1 1 rest 23.81u )

* Stacks, one device a line: name, group, drain-side node, source-side node, saturation in Ut.
* Group full is judged over the whole period of its conditions. Group decision is judged in the tone
* conditions only where the comparator decides, with its differential input within 10 mV.
* Saturation is 4 Ut in weak inversion (IC below 0.1 at the device's peak current). Where a device runs
* in moderate or strong inversion at its peak, we take V_DSsat = 2 Ut sqrt(IC + 0.25) + 3 Ut, with IC from
* the kit's gm/I_D at that current, the largest over the three corners (slow_cold in every case). Units
* in parallel count at their own share of the current.
*    4.3  nMOS 80/2 at 4.3 to 5.7 uA, IC 0.17      4.3  pMOS 40/0.5 at 2.4 uA, IC 0.17
*    4.4  pMOS 50/0.5 at 3.1 uA, IC 0.19           4.5  pMOS 50/0.5 at 4.3 uA, IC 0.27
*    4.6  pMOS 50/0.5 at 5.0 uA, IC 0.33           4.8  pMOS 50/0.5 at 7.6 uA, IC 0.52
*    4.9  pMOS 50/0.5 at 8.4 uA, IC 0.59           4.8  pMOS 10/4 at 200 nA, IC 0.52
*    5.2  pMOS 10/4 at 354 nA, IC 0.95             4.5  nMOS 4/4 at 200 nA, IC 0.26
*    5.8  nMOS 4/4 at 1.2 uA, IC 1.7               6.3  nMOS 4/4 at 1.7 uA, IC 2.4
*    6.8  nMOS 4/4 at 2.4 uA, IC 3.4               7.6  nMOS 4/4 at 3.5 uA, IC 4.9
*    7.8  nMOS 4/4 at 3.8 uA, IC 5.3               8.2  nMOS 4/4 at 4.7 uA, IC 6.5
*    9.7  nMOS 4/4 at 7.9 uA, IC 11               11.3  nMOS 4/4 at 12.3 uA, IC 17
*    6.4  nMOS 1/4 at 437 nA, IC 2.6               9.3  nMOS 1/4 at 1.7 uA, IC 9.6
*   10.5  nMOS 1/4 at 2.4 uA, IC 14               12.4  nMOS 1/4 at 3.8 uA, IC 22
*    4.5  nMOS 10/1 at 1.9 uA, IC 0.25             4.6  nMOS 10/1 at 2.8 uA, IC 0.38
*    4.8  nMOS 10/1 at 3.6 uA, IC 0.50             7.7  nMOS 0.5/2 at 809 nA, IC 5.2
*    8.7  nMOS 0.5/2 at 1.2 uA, IC 7.7            15.8  nMOS 0.5/30 at 464 nA, IC 40
*   16.7  nMOS 0.5/40 at 398 nA, IC 46             8.5  pMOS 2/2 at 1.1 uA, IC 7.2
*    6.8  pMOS 24/2 at 6 uA, IC 3.3                8.7  pMOS 4/1.5 at 3 uA, IC 7.7
* The peak currents are those of code 63 and code 0 full-scale runs at typical.
set stacks = ( )

* nMOS bias and V_b
set stacks = ( $stacks nbias_feed full vdd xtop.xcore.ncas 4.8 )
set stacks = ( $stacks vb_feed full vdd xtop.xcore.vb 4.8 )

* compressors and the geometric-mean stage
set stacks = ( $stacks compressor_p full xtop.iin_core xtop.xcore.xsplit_s 4.0 )
set stacks = ( $stacks compressor_n full xtop.xcore.xsplit_nin xtop.xcore.xsplit_s 4.0 )
set stacks = ( $stacks geometric_mean full xtop.xcore.xsplit_qa xtop.xcore.xsplit_sa 4.0 )
set stacks = ( $stacks geometric_mirror_p full vdd xtop.iin_core 4.3 )
set stacks = ( $stacks geometric_mirror_n full vdd xtop.xcore.xsplit_nin 4.3 )

* input ORAs
set stacks = ( $stacks ora_gate_p full xtop.iin_core xtop.vinp 8.5 )
set stacks = ( $stacks ora_gate_n full xtop.xcore.xsplit_nin xtop.vinn 8.5 )
set stacks = ( $stacks ora_bias_p full vdd xtop.iin_core 4.8 )
set stacks = ( $stacks ora_bias_n full vdd xtop.xcore.xsplit_nin 4.8 )
set stacks = ( $stacks ora_sink_p full xtop.xcore.xsplit_ik vss 4.5 )
set stacks = ( $stacks ora_sink_n full xtop.xcore.xsplit_nk vss 4.5 )
set stacks = ( $stacks ora_cascode_p full xtop.vinp xtop.xcore.xsplit_ik 4.5 )
set stacks = ( $stacks ora_cascode_n full xtop.vinn xtop.xcore.xsplit_nk 4.5 )

* GD charging terms and their mirrors; the feedback terms share the band-pass mirrors' output nodes
set stacks = ( $stacks bp_term_p full xtop.xcore.xbp_qp xtop.xcore.xbp_sp 4.0 )
set stacks = ( $stacks bp_term_n full xtop.xcore.xbp_qn xtop.xcore.xbp_sn 4.0 )
set stacks = ( $stacks bp_mirror_p full vdd xtop.xcore.x1p 4.5 )
set stacks = ( $stacks bp_mirror_n full vdd xtop.xcore.x1n 4.5 )
set stacks = ( $stacks lp_term_p full xtop.xcore.xlp_qp xtop.xcore.xlp_sp 4.3 )
set stacks = ( $stacks lp_term_n full xtop.xcore.xlp_qn xtop.xcore.xlp_sn 4.3 )
set stacks = ( $stacks lp_mirror_p full vdd xtop.xcore.x2p 4.8 )
set stacks = ( $stacks lp_mirror_n full vdd xtop.xcore.x2n 4.8 )
set stacks = ( $stacks feedback_term_p full xtop.xcore.xfbp_q xtop.xcore.xfbp_s 4.3 )
set stacks = ( $stacks feedback_term_n full xtop.xcore.xfbn_q xtop.xcore.xfbn_s 4.3 )

* self sinks on x1 and their replica
set stacks = ( $stacks self_sink_p full xtop.xcore.x1p vss 6.4 )
set stacks = ( $stacks self_sink_n full xtop.xcore.x1n vss 6.4 )
set stacks = ( $stacks replica_term full xtop.xcore.xrep_q xtop.xcore.xrep_s 4.0 )
set stacks = ( $stacks replica_mirror full vdd xtop.xcore.tself 4.0 )

* common-mode feedback sinks, two units each
set stacks = ( $stacks cmfb_term_1p full xtop.xcore.xcm_q1p xtop.xcore.xcm_s 4.0 )
set stacks = ( $stacks cmfb_term_1n full xtop.xcore.xcm_q1n xtop.xcore.xcm_s 4.0 )
set stacks = ( $stacks cmfb_term_2p full xtop.xcore.xcm_q2p xtop.xcore.xcm_s 4.3 )
set stacks = ( $stacks cmfb_term_2n full xtop.xcore.xcm_q2n xtop.xcore.xcm_s 4.3 )
set stacks = ( $stacks cmfb_mirror_1p full vdd xtop.xcore.xcm_c1p 4.6 )
set stacks = ( $stacks cmfb_mirror_1n full vdd xtop.xcore.xcm_c1n 4.6 )
set stacks = ( $stacks cmfb_mirror_2p full vdd xtop.xcore.xcm_c2p 4.9 )
set stacks = ( $stacks cmfb_mirror_2n full vdd xtop.xcore.xcm_c2n 4.9 )
set stacks = ( $stacks cmfb_sink_1p full xtop.xcore.xcm_k1p vss 10.5 )
set stacks = ( $stacks cmfb_sink_1n full xtop.xcore.xcm_k1n vss 10.5 )
set stacks = ( $stacks cmfb_sink_2p full xtop.xcore.xcm_k2p vss 12.4 )
set stacks = ( $stacks cmfb_sink_2n full xtop.xcore.xcm_k2n vss 12.4 )
set stacks = ( $stacks cmfb_cascode_1p full xtop.xcore.x1p xtop.xcore.xcm_k1p 6.8 )
set stacks = ( $stacks cmfb_cascode_1n full xtop.xcore.x1n xtop.xcore.xcm_k1n 6.8 )
set stacks = ( $stacks cmfb_cascode_2p full xtop.xcore.x2p xtop.xcore.xcm_k2p 7.8 )
set stacks = ( $stacks cmfb_cascode_2n full xtop.xcore.x2n xtop.xcore.xcm_k2n 7.8 )

* expanders, outputs and the taps into R_LP
set stacks = ( $stacks expander_bp_p full xtop.xcore.xebp_qp xtop.xcore.xebp_s 4.0 )
set stacks = ( $stacks expander_bp_n full xtop.xcore.xebp_qn xtop.xcore.xebp_s 4.0 )
set stacks = ( $stacks bp_output_source full vdd ibp 4.0 )
set stacks = ( $stacks bp_output_mirror full vdd xtop.xcore.bpn 4.0 )
set stacks = ( $stacks bp_output_sink full xtop.xcore.bpk vss 9.3 )
set stacks = ( $stacks bp_output_cascode full ibp xtop.xcore.bpk 6.3 )
set stacks = ( $stacks expander_lp_p full xtop.xcore.xelp_qp xtop.xcore.xelp_s 4.0 )
set stacks = ( $stacks expander_lp_n full xtop.xcore.xelp_qn xtop.xcore.xelp_s 4.0 )
set stacks = ( $stacks lp_output_p full vdd xtop.vlpp 4.3 )
set stacks = ( $stacks lp_output_n full vdd xtop.vlpn 4.3 )

* Flipped voltage followers that hold the log source nodes, one a line: instance, source node, cascoded
* (1) or not (0), saturation of the feed, of the shunt and of the level shift. Each gives the tune device,
* its cascode where it has one, the feed, the follower bias (4/4 units at 200 nA), the shunt and the level
* shift. The tune devices and cascodes run at I_ref or I_tun, in weak inversion. The expanders' fast
* followers have eight tune units and six bias units, so their 0.5/10 level shift carries 1.2 uA (IC 34).
set fvfs = ( )
set fvfs = ( $fvfs xsplit_xhold xsplit_s 0 4.8 4.8 8.7 )
set fvfs = ( $fvfs xsplit_xgeo xsplit_sa 0 4.8 4.6 7.7 )
set fvfs = ( $fvfs xbp_xholdp xbp_sp 1 5.2 7.6 15.8 )
set fvfs = ( $fvfs xbp_xholdn xbp_sn 1 5.2 7.6 15.8 )
set fvfs = ( $fvfs xlp_xholdp xlp_sp 1 5.2 9.7 15.8 )
set fvfs = ( $fvfs xlp_xholdn xlp_sn 1 5.2 9.7 15.8 )
set fvfs = ( $fvfs xfbp_xhold xfbp_s 1 5.2 8.2 15.8 )
set fvfs = ( $fvfs xfbn_xhold xfbn_s 1 5.2 8.2 15.8 )
set fvfs = ( $fvfs xcm_xhold xcm_s 1 5.2 11.3 15.8 )
set fvfs = ( $fvfs xrep_xhold xrep_s 1 5.2 5.8 15.8 )
set fvfs = ( $fvfs xebp_xhold xebp_s 0 4.8 4.5 14.7 )
set fvfs = ( $fvfs xelp_xhold xelp_s 0 4.8 4.6 14.7 )
set field = 0
foreach word $fvfs
  if $field = 0
    set fvf = xtop.xcore.$word
    set fvf_name = $word
  end
  if $field = 1
    set fvf_source = xtop.xcore.$word
  end
  if $field = 2
    if $word = 1
      set stacks = ( $stacks {$fvf_name}_tune full {$fvf}_t $fvf_source 4.0 )
      set stacks = ( $stacks {$fvf_name}_cascode full {$fvf}_d {$fvf}_t 4.0 )
    else
      set stacks = ( $stacks {$fvf_name}_tune full {$fvf}_d $fvf_source 4.0 )
    end
  end
  if $field = 3
    set stacks = ( $stacks {$fvf_name}_feed full vdd {$fvf}_d $word )
    set stacks = ( $stacks {$fvf_name}_bias full {$fvf}_g vss 4.5 )
  end
  if $field = 4
    set stacks = ( $stacks {$fvf_name}_shunt full $fvf_source vss $word )
  end
  if $field = 5
    set stacks = ( $stacks {$fvf_name}_level full vdd {$fvf}_g $word )
  end
  let next = ($field + 1) % 6
  set field = "$&next"
end

* Comparator input stage where it decides. There both halves of the first stage balance, so one input
* device and its cascode stand for both. The tail carries 8 uA (32/2, the same IC as 24/2 at 6 uA); each
* input device about 4 uA (4/1.5, IC about 10) and each cascode the same (5/0.5, IC about 2.7).
set stacks = ( $stacks comparator_tail decision vdd {$cmp}.tail 6.8 )
set stacks = ( $stacks comparator_input decision {$cmp}.tail {$cmp}.x1 9.4 )
set stacks = ( $stacks comparator_cascode decision {$cmp}.x1 {$cmp}.a 6.4 )

* Every node in the list is saved, and nothing else
save xtop.vlpp xtop.vlpn tsense
set field = 0
foreach word $stacks
  if $field = 2
    save $word
  end
  if $field = 3
    save $word
  end
  let next = ($field + 1) % 5
  set field = "$&next"
end

let full = 1
let tone = 2
let decision = 3
let steady = 4
let rest = 5
set worst = 1e9
set worst_stack = none
set field = 0
foreach word $conditions
  if $field = 0
    set condition = $word
  end
  if $field = 1
    set group = $word
  end
  if $field = 2
    let remainder = $word
    foreach bit 5 4 3 2 1 0
      let weight = 2^$bit
      let level = 0
      if remainder >= weight
        let level = 1
        let remainder = remainder - weight
      end
      alter ecode$bit gain = $&level
    end
  end
  if $field = 3
    set frequency = $word
  end
  if $field = 4
    set amplitude = $word
  end
  if $field = 5
    alter ecal gain = $word
  end
  if $field = 6
    alter etone gain = $word
  end
  if $field = 7
    set start = $word
  end
  if $field = 8
    let period = 1 / $frequency
    set phase = 0
    set offset = 0
    set plus_delay = 3.968u
    set minus_pulse = ( 0 1 15.873u 10n 10n 7.927u 23.81u )

    if $start = steady
      * Phasors of the band-pass and low-pass states at the tone, and the low-pass gain at 10 Hz (lin 2
      * gives one point). The capacitor nodes carry the states themselves, with no expander or tap between.
      if $group = full
        alter iin ac = 1
      else
        alter iprobe ac = 1
      end
      ac lin 3 10 $frequency
      alter iin ac = 0
      alter iprobe ac = 0
      let w = 2 * pi * $frequency
      let bandpass = v(xtop.xcore.x1p)[2] - v(xtop.xcore.x1n)[2]
      let lowpass = v(xtop.xcore.x2p)[2] - v(xtop.xcore.x2n)[2]
      let lowpass_dc = real(v(xtop.xcore.x2p)[0] - v(xtop.xcore.x2n)[0])
      if $group = full
        * sensor A sin(w t + phase), with the band-pass state at zero at t = 0
        let phase = -ph(bandpass)
        let lowpass_zero = $amplitude * mag(lowpass) * sin(ph(lowpass) - ph(bandpass))
        let offset = lowpass_zero / lowpass_dc - $amplitude * sin(phase)
        let phase = phase * 180 / pi
        set phase = "$&phase"
      else
        * The tone 0,+,+,0,-,- of 1.5 uA has the fundamental re(c1 exp(j w t)) with c1 = 1.5 uA
        * (-sqrt(3) - 3j)/pi. Delaying it by 0 to T/2 puts the band-pass state at zero at t = 0.
        let c1 = 1.5u * (-sqrt(3) - 3 * j(1)) / pi
        let angle = ph(bandpass) + ph(c1) - pi / 2
        let angle = angle - pi * floor(angle / pi)
        let delay = angle / w
        let rotation = cos(angle) - j(1) * sin(angle)
        let lowpass_zero = real(lowpass * c1 * rotation)
        let plus_delay = 3.968u + delay
        set plus_delay = "$&plus_delay"
        let tone_zero = 0
        if delay > 23.81u / 3
          let minus_delay = delay - 7.937u
          set minus_pulse = ( 0 1 "$&minus_delay" 10n 10n 7.927u 23.81u )
        else
          * the minus state wraps round t = 0, so it is low from the delay for 2/3 of the period
          let minus_delay = delay
          set minus_pulse = ( 1 0 "$&minus_delay" 10n 10n 15.863u 23.81u )
          let tone_zero = -1.5u
        end
        let offset = lowpass_zero / lowpass_dc - tone_zero
      end
      set offset = "$&offset"
      destroy $curplot
    end
    alter @iin[sin] = [ 0 $amplitude $frequency 0 0 $phase ]
    alter @istart[pwl] = [ 0 $offset 100n 0 ]
    alter @vplus[pulse] = [ 0 1 $plus_delay 10n 10n 7.927u 23.81u ]
    alter @vminus[pulse] = [ $minus_pulse ]
    echo "* $condition: start $start, sensor phase $phase deg, offset $offset A, tone delayed to $plus_delay s"

    let tstop = $word + period
    let tstart = $word - period
    if $group = full
      tran 100n $&tstop $&tstart 100n
    else
      tran 50n $&tstop $&tstart 50n
    end
    let ut = 8.617e-5 * (v(tsense)[0] + 273.15)
    let deciding = abs(v(xtop.vlpp) - v(xtop.vlpn)) lt 10m
    let judged = time ge (tstop - period)
    let earlier = time lt (tstop - period)
    let least = 1e9
    let least_earlier = 1e9

    set sfield = 0
    foreach item $stacks
      if $sfield = 0
        set stack = $item
      end
      if $sfield = 1
        set stack_group = $item
      end
      if $sfield = 2
        set high = $item
      end
      if $sfield = 3
        set low = $item
      end
      if $sfield = 4
        let used = 0
        if $stack_group = $group
          let used = 1
          let window = judged
          let window_earlier = earlier
        end
        if $stack_group = decision
          if $group = tone
            let used = 1
            let window = judged * deciding
            let window_earlier = earlier * deciding
          end
        end
        if used = 1
          let vds = v($high) - v($low) - $item * ut
          let margin = vecmin(vds + 10 * (1 - window)) * 1e3
          let margin_earlier = vecmin(vds + 10 * (1 - window_earlier)) * 1e3
          if mean(window) * length(window) < 1
            echo "* no time point in this window, so the stack fails"
            let margin = -1000
          end
          echo "* stack $stack in $condition: $high to $low, saturation $item Ut"
          echo "margin_mv = $&margin"
          if margin < least
            let least = margin
          end
          if margin_earlier < least_earlier
            let least_earlier = margin_earlier
          end
          if $&margin < $worst
            set worst = "$&margin"
            set worst_stack = "$stack in $condition"
          end
        end
      end
      let next = ($sfield + 1) % 5
      set sfield = "$&next"
    end

    echo "* $condition: least margin $&least mV, $&least_earlier mV a period earlier"
    if $group = tone
      let decisions = mean(judged * deciding) * length(time)
      echo "* $condition: $&decisions time points with the comparator deciding"
      let common = (v(xtop.vlpp) + v(xtop.vlpn)) / 2
      let common_low = vecmin(common + 10 * (1 - judged * deciding)) * 1e3
      let common_high = vecmax(common - 10 * (1 - judged * deciding)) * 1e3
      echo "* $condition: decisions at a common mode of $&common_low to $&common_high mV"
    end
    destroy $curplot
  end
  let next = ($field + 1) % 9
  set field = "$&next"
end

echo "* worst stack: $worst_stack, $worst mV"
.endc
.end
