filter_core start-up from a supply ramp
.include ../cells/filter_core.spice
.include ../cells/tune_dac.spice
.option method=gear reltol=1e-4 trtol=1

* supply and bench sources
Vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
Vmid mid 0 pwl(0 0 1u 0 11u {vdd/2})

* bias reference into the DAC, a Norton source of 1 uA behind 10 Mohm || 2 pF
Ibias 0 ibias pwl(0 0 1u 0 11u 1u)
Rbias ibias 0 10meg
Cbias ibias 0 2p

* DAC at code 31, its logic inputs held through 1 kohm and rising with the supply
Vhi hi 0 pwl(0 0 1u 0 11u {vdd})
Rc0 code0 hi 1k
Rc1 code1 hi 1k
Rc2 code2 hi 1k
Rc3 code3 hi 1k
Rc4 code4 hi 1k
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
Rcal cal_en 0 1k
Xdac ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 itun iref iin vdd vlpp vlpn vdd 0 tune_dac

* input, Norton source of 10 Mohm || 2 pF
Iin 0 iin dc 0
Rin iin 0 10meg
Cin iin 0 2p

* band-pass load
XRL ibp mid 0 rppd w=1u l=47.5u b=3
CL ibp mid 1p

Xdut iin ibp vlpp vlpn itun iref vdd 0 vinp vinp vinn vinn filter_core

* temperature, for Ut
Btemp tsense 0 v=temper
Rtemp tsense 0 1meg

.control
set num_threads=1

* Log-domain branches, one a line: name, gate, source. A branch current is within 5% of its rest value
* while its gate-source voltage is within n Ut ln(1.05) of the rest value. We take n = 1.2, the least
* weak-inversion slope of the 80/2 log device over the corners, so the band is never wider than 5%.
set branches = ( )

* splitter
set branches = ( $branches compressor_p vinp xdut.xsplit.s )
set branches = ( $branches compressor_n vinn xdut.xsplit.s )
set branches = ( $branches compressor_reference xdut.vref xdut.xsplit.s )
set branches = ( $branches geometric_mean xdut.vref xdut.xsplit.sa )
set branches = ( $branches geometric_tune vinp xdut.xsplit.sa )

* band-pass integrator and its feedback terms
set branches = ( $branches bp_input_p vinp xdut.xbp.sp )
set branches = ( $branches bp_input_n vinn xdut.xbp.sn )
set branches = ( $branches bp_reference_p xdut.vref xdut.xbp.sp )
set branches = ( $branches bp_reference_n xdut.vref xdut.xbp.sn )
set branches = ( $branches bp_tune_p xdut.x1p xdut.xbp.sp )
set branches = ( $branches bp_tune_n xdut.x1n xdut.xbp.sn )
set branches = ( $branches bp_feedback_p xdut.x2n xdut.xfbp.s )
set branches = ( $branches bp_feedback_n xdut.x2p xdut.xfbn.s )
set branches = ( $branches bp_feedback_tune_p xdut.x1p xdut.xfbp.s )
set branches = ( $branches bp_feedback_tune_n xdut.x1n xdut.xfbn.s )

* self-sink replica
set branches = ( $branches replica xdut.vref xdut.xrep.s )

* low-pass integrator
set branches = ( $branches lp_input_p xdut.x1p xdut.xlp.sp )
set branches = ( $branches lp_input_n xdut.x1n xdut.xlp.sn )
set branches = ( $branches lp_reference_p xdut.vref xdut.xlp.sp )
set branches = ( $branches lp_reference_n xdut.vref xdut.xlp.sn )
set branches = ( $branches lp_tune_p xdut.x2p xdut.xlp.sp )
set branches = ( $branches lp_tune_n xdut.x2n xdut.xlp.sn )

* common-mode feedback
set branches = ( $branches cmfb_x1p xdut.x1n xdut.xcm.s )
set branches = ( $branches cmfb_x1n xdut.x1p xdut.xcm.s )
set branches = ( $branches cmfb_x2p xdut.x2n xdut.xcm.s )
set branches = ( $branches cmfb_x2n xdut.x2p xdut.xcm.s )
set branches = ( $branches cmfb_reference xdut.vref xdut.xcm.s )

* expanders
set branches = ( $branches expander_bp_p xdut.x1p xdut.xebp.s )
set branches = ( $branches expander_bp_n xdut.x1n xdut.xebp.s )
set branches = ( $branches expander_bp_reference xdut.vref xdut.xebp.s )
set branches = ( $branches expander_lp_p xdut.x2p xdut.xelp.s )
set branches = ( $branches expander_lp_n xdut.x2n xdut.xelp.s )
set branches = ( $branches expander_lp_reference xdut.vref xdut.xelp.s )

tran 0.1u 300u 0 0.1u
let band = 1.2 * 8.617e-5 * (v(tsense)[0] + 273.15) * ln(1.05)
let ramp_start = 1u

* the last time each branch is outside its band; the rest value is its mean over the last 20 us
let settle = 0
let worst = 0
set worst_branch = none
let field = 0
foreach word $branches
  if field = 0
    set name = $word
  end
  if field = 1
    set gate = $word
  end
  if field = 2
    let vgs = v($gate) - v($word)
    meas tran rest avg vgs from=280u to=300u
    let outside = abs(vgs - rest) gt band
    let last = vecmax(time * outside)
    let branch_us = (last - ramp_start) * 1e6
    if last < ramp_start
      let branch_us = 0
    end
    let rest_mv = rest * 1e3
    echo "* branch $name rest $&rest_mv mV, last outside the band at $&branch_us us"
    if branch_us > worst
      let worst = branch_us
      set worst_branch = $name
    end
  end
  let field = field + 1
  if field = 3
    let field = 0
  end
end
echo "settle_us = $&worst"
echo "* slowest branch: $worst_branch"
.endc
.end
