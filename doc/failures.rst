Design failures
===============

Each note is a failure met in simulation while building the circuit, with its cause and the fix.
The runs are ngspice runs of the schematic through ``signoff sim`` or scratch decks.

Filter core
-----------

Kit currents do not scale with width
   In the first core a 50/4 pMOS carried a sixth of five 10/4 devices, and a 20/4 nMOS twelve times
   a 4/4. At 0.25 V of V_GS an 80/2 nMOS drawn as eight fingers carries 0.46 of the same device as
   one finger, and a 10/2 carries 0.057 of an 80/2 instead of 0.125. Every current ratio is now
   built from identical unit instances.

Output conductance of the log devices
   In weak inversion the log devices and sinks change their current by about 25% per 0.3 V of V_DS
   at any length. The first sink and self-term mirrors were 15 to 21% strong, which gave Q = 0.83
   and a common mode 15% low, and the ORA bias sinks put a -140 nA error on iin. The sinks and the
   ORA bias now have cascodes.

Two microseconds of detection lag
   The first whole-circuit calibration at typical ended at code 47 and f0 = 52.1 kHz, 24% high. The
   low-pass output lagged its ideal -90 degrees by 2.2 us at f0, and the calibration reads any lag
   as a low f0. Probing the AC response showed 1.8 us in the splitter, whose 20 pF compensation held
   its loop near 100 kHz, 225 ns in the integrator's charge mirrors and 1 pF follower capacitors, and
   180 ns in the low-pass expander's mirror and R_LP. We cut the splitter compensation to 1 pF with
   a 50 kohm lead resistor, shortened the charge and expander mirrors to L = 0.5 um at the same
   W/L, and cut the follower capacitors to 0.25 pF, which left about 400 ns. The rest is taken back
   by a phase lead: one eighth of each band-pass branch is added to the low-pass branch of the same
   side in R_LP, and since the band-pass state leads the low-pass state by exactly 90 degrees at every
   frequency, the comparator input then leads by atan(1/8) = 7.1 degrees. The AC figure at typical
   went from +2232 ns to -46 ns, against a comparator ramp delay of about 33 ns.

Source capacitance in the splitter loop
   The bench's 2 pF source capacitance sits on the splitter's input node and set the loop's second
   pole. A 100 kohm rppd in series with the input switch hides it above about 800 kHz. It costs 1%
   of the signal from a 10 Mohm source and adds no noise worth counting.

Q 24% low at slow_cold (open)
   At code 31, slow_cold, Q read 0.756. The operating point shows why: the FVF tune devices sit at
   0.66 V of V_DS, set by the shunt and level-shift gates, while the GD output devices sit at 0.27 V,
   so with the log devices' V_DS dependence every GD term carries about 0.76 of I_tun. The x1 self
   sink is a plain I_tun copy that does not share the error, and Q follows the ratio. At typical the
   two V_DS nearly agree (0.45 and 0.41 V). A self sink that copies a replica GD term gave Q = 1.016
   at slow_cold and 1.011 at typical in scratch AC runs, but the AC bench's operating point at
   slow_cold, code 44, then fell into a dead state with every branch near zero, so the change was
   not taken. It waits for a V_ref generator with a defined start-up.

No band-pass at fast_hot (open)
   At ff, 85 C the 40/1 stacked-diode nMOS mirrors of the CMFB sinks and the band-pass output sit at
   7 to 12 mV of V_GS, deep in triode, and their outputs carry 2 to 3.6 times their inputs. The sinks
   then act as leaks on both integrators and x1 is flat from 2 to 80 kHz. The V_ref generator also
   moves the wrong way: 0.215 V at fast_hot, where the log unit's V_GS is below zero, and at
   slow_cold its pMOS source has 3 mV of V_DS and V_ref falls to 0.395 V. 8/4 mirror units matched
   the currents but gave Q = 1.43, and 4/4 units gave 1.51, both in scratch runs with an ideal
   0.40 V V_ref. Both fixes are open.

Slewing at the tone's edges
   A transient with the three-level tone held at code 32 showed the input node swinging from 0.35 to
   0.77 V and vinn reaching 0.69 V at each 1.5 uA step with 10 ns edges, while the splitter loop,
   near 2 MHz, catches up. The edges are four microseconds ahead of the sampling edges and settle by
   then, but they cost simulation time (about 46 steps per microsecond). Not fixed yet.

Calibration high at slow_cold (open)
   In the CI run the search at slow_cold ended at code 56 with f0 = 52.4 kHz, while the AC search
   puts the nearest code at 41. Q is 0.749 there and the comparator input leads by 115 ns, and a lead
   would pull the result low, not high, so the cause lies elsewhere. It has not been traced yet.

Lopsided comparator input during calibration (open)
   The typical calibration run shows vlpp - vlpn swinging from about -1000 to +500 mV under the
   +-1.5 uA tone, where a clean low-pass response of 1.65 uA into 200 kohm would give +-330 mV. The
   zero crossings still land where the calibration wants them (f0 41.98 kHz), but one R_LP branch
   carries up to about 5 uA, which points at the splitter's slewing on the tone's edges. Not traced
   yet.

Tuning DAC
----------

Reference cascode starved
   The first DAC reference was a cascoded diode of 16 long nMOS units. At 4.35 nA a unit needs
   only about 90 mV of V_GS at typical, which left the reference's cascode about 11 mV, so code 0
   gave 157 nA and I_ref 147 nA. We now use a plain diode reference and bias the bit cascodes from
   a stacked diode (unit V_GS plus cascode V_GS), so the units copy the reference's V_DS.

Mirror ratio off by finger width
   I_ref came out 26% low because the slave had 6 um fingers against the master's 10 um, and
   narrow-width effects differ. Every slave on a bias line now uses the master's finger width.

Leakage into iin with the tone off
   With ``cal_en`` low an off nMOS steering switch leaked 0.35 nA into ``iin``, a DC error at the
   filter input. The dump side now stays on and a series enable switch stops the source, which
   leaves 1 pA at typical and 27 pA at fast_hot.

DAC units copied 30% high at fast_hot
   At ff, 85 C the long nMOS units had a V_GS near 28 mV, so they sat at one to two Ut of V_DS and
   copied the reference about 30% high (113.5 nA at code 0 against the limit of 80 nA). The units
   are now pMOS, each two 0.5/10 devices in series, with a cascoded reference and an nMOS output
   mirror whose replica diode holds both sides at equal V_DS.

Bias mirrors 8 to 17% high at fast_hot
   Long nMOS cascodes shift their V_GS by about 15 mV per volt of drain even at L = 10 um, and at
   0.1 V of V_DS the slaves sat below their knee. The master and its slaves now sit at one nMOS V_GS,
   past the knee. The ``ibias`` pin then rests at 0.19 to 0.32 V and the 10 Mohm source loses 2 to 3%,
   so the LSB is 4.44 nA and the base 72.2 nA to land I_tun where the plan puts it.

Tone levels 2 to 3% apart at fast_hot
   The enable switches sat inside the sources' V_DS and the cascodes had another length than the
   follower. The enables now sit above the cascodes, and every cascode on the bias line has the
   follower's length and density.

Comparator
----------

Slow first cut
   The first comparator took 231 ns (rising) and 307 ns (falling) for a 10 mV step, because a
   large second-stage input device and a long mirror loaded the first-stage output. A density
   mismatch between the second-stage device and the mirror also split the rising and falling ramp
   delays by up to 60 ns. The second stage is now a short device sized for balance (W = 1.3 um,
   chosen by a sweep), the tail and second stage run at 4 uA, and the input pair is 6 um2 per
   device.

Comparator ramp delay over 50 ns at the corners
   The short second-stage device does not track the L = 6 um mirror load, so the trip point moves by
   about 1 mV with the corner and splits the rising and falling ramp delays. Matching the second
   stage to the load took the delay to 150 to 380 ns, and a replica bias for the second stage kept
   the split constant but slowed the mean to 57 to 66 ns. The tail and second stage now run at 6 uA,
   which leaves 49.4 ns at slow_cold.

Chatter on its own kickback
   The first whole-circuit run took 15 minutes for 20 us, because the comparator, enabled during
   reset with both inputs at the same level, oscillated with a period of about 90 ns. Each output
   edge kicked the inputs by +0.6 and -1.7 mV through the input pair, which sits on 200 kohm. The
   logic now keeps ``cal_en`` low while reset is held, so the comparator is off until the tone runs,
   and it crosses zero only at the tone's slope of 87 mV/us.

Bench loading the bias pin
   The comparator bench first fed the bias pin from a Norton source with a 10 Mohm shunt, which
   drew 120 nA through the en-low clamp and read as idle current. The DAC's comparator bias is a
   cascoded drain, so the bench now uses a current source with 50 fF. This was a bench error and
   the circuit did not change.
