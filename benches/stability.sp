filter_core loop stability, splitter loop and common-mode feedback
.include ../cells/filter_core.spice
.option method=gear reltol=1e-4
.param vdd=1.2

* supply and bench sources
Vdd vdd 0 dc {vdd}
Vmid mid 0 dc {vdd/2}

* tuning and reference currents, sunk through 10 Mohm || 2 pF
Itun itun 0 dc 200n
Rtun itun 0 10meg
Ctun itun 0 2p
Iref iref 0 dc 200n pulse(200n 210n 50u 1u 1u 200u 400u)
Rref iref 0 10meg
Cref iref 0 2p

* input, Norton source of 10 Mohm || 2 pF
Iin 0 iin dc 0 ac 1
Rin iin 0 10meg
Cin iin 0 2p

* band-pass load
XRL ibp mid 0 rppd w=1u l=47.5u b=3
CL ibp mid 1p

Xdut iin ibp vlpp vlpn itun iref vdd 0 filter_core

.control
set num_threads=1

* splitter loop: the compressor current follows i_in as T/(1+T) (unity current feedback
* at iin), so T = H/(1-H) with H the response of vinp normalised at 10 Hz
foreach level 0 2u -2u
  alter iin dc = $level
  ac dec 50 10 100meg
  let h = v(xdut.vinp) / v(xdut.vinp)[0]
  let t = h / (1 - h + 1e-15)
  let tm = abs(t)
  meas ac fu when tm=1 fall=1
  meas ac tph find vp(t) at=fu
  let pm = 180 + tph * 180 / pi
  echo "* splitter loop at i_in = $level"
  echo "phase_margin_deg = $&pm"
end

* common-mode feedback at rest: a 5% step of I_ref moves the common mode of every
* branch, and the overshoot of the low-pass branch sum gives the damping
alter iin dc = 0
tran 0.1u 150u
let cm = v(vlpp) + v(vlpn)
meas tran before avg cm from=40u to=50u
meas tran after avg cm from=130u to=150u
meas tran peak max cm from=50u to=150u
let over = (peak - after) / (after - before)
let over = over + (over lt 1e-6) * (1e-6 - over)
let lnm = ln(over)
let zeta = -lnm / sqrt(pi^2 + lnm^2)
let zeta = zeta - (zeta gt 1) * (zeta - 1)
let pm = atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2)) * 180 / pi
echo "* common-mode feedback at rest, overshoot $&over"
echo "phase_margin_deg = $&pm"
.endc
.end
