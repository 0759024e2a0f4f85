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

Q 24% low at slow_cold
   At code 31, slow_cold, Q read 0.756. The FVF tune devices sat at 0.66 V of V_DS and the GD output
   devices at 0.27 V, so with the log devices' V_DS dependence every GD term carried about 0.76 of
   I_tun, while the x1 self sink was a plain I_tun copy that did not share the error. The self sink
   is now copied from a replica integrator side whose terms both sit at V_ref. A first replica sink
   gave Q = 1.23 at fast_hot and 0.88 at slow_cold, because the FVF's tune drain followed the follower
   gate, which moves by about 1.2 v_c with the output currents, and DIBL changed the GD
   transconductance. Every FVF on I_tun now cascodes its tune device from V_b = V_ref + 0.23 to
   0.27 V (cell ``fvf_cas``). Q at the code nearest 42 kHz is 0.978, 1.009 and 1.048 at slow_cold,
   typical and fast_hot.

No band-pass at fast_hot
   At ff, 85 C the 40/1 stacked-diode nMOS mirrors of the CMFB sinks and the band-pass output sat at
   7 to 12 mV of V_GS, deep in triode, and their outputs carried 2 to 3.6 times their inputs. The
   sinks acted as leaks on both integrators and x1 was flat from 2 to 80 kHz. The V_ref loop also
   failed: 0.215 V at fast_hot, while at slow_cold its 0.5/40 follower needed 0.68 V and pinned its
   feed at vdd. The nMOS mirror units are now 1/4 and V_ref is a plain 0.5/10 diode at I_ref, which
   has no zero-current state other than I_ref = 0 (0.286 V at fast_hot, 0.347 V at typical,
   0.407 V at slow_cold).

Slow followers at fast_hot
   A 10/1 shunt in the FVF put the follower gate at 0.05 V at fast_hot, so the follower bias sat in
   triode and the FVF's output current lagged 5.4 degrees at 34 kHz. A 4/4 shunt and 0.125 pF of
   dominant capacitance cut that to 1.5 degrees.

Uncascoded CMFB sinks
   Without cascodes the CMFB sinks left the low-pass integrator with a DC gain near 11 and Q at 0.90.
   Each sink now has a 4/4 cascode.

GD output cascodes, tried and dropped
   Cascoding the GD output devices from V_b cut the spread of the AC lag over the corners to 79 ns,
   but IMD rose to 1.07% at typical and 1.19% at slow_cold, because the cascode's V_GS modulation
   took the place of the diode's. Cascoded expanders, also tried, put the rest currents at I_ref but
   raised IMD at fast_hot to 2.07%. Neither was kept.

IMD 1.30% at fast_hot from the expanders' source node
   Two-tone IMD read 0.88, 0.94 and 1.30% at typical, slow_cold and fast_hot, led at fast_hot by the
   124 and 128 kHz products (2f1+f2 and f1+2f2, 8.3 and 7.6 nA). Scratch runs with ideal fixed drains
   on the GD output devices, on the expander devices or on the self sinks left it at 1.27 to 1.36%,
   so the output devices' V_DS, first suspected, was not the cause. The expanders' shared source node
   was: its single-device follower with 0.25 pF could not hold it against the sum of the branch
   currents near f0 to 3 f0, so the branches' product followed the signal and bent their difference
   after the band-pass filtering, and at fast_hot its bias sat near triode. Each expander is now held
   by a follower of eight tune units at I_ref with 40 fF and a 0.5/10 level shift (``fvf_fast``),
   and IMD reads 0.70, 0.83 and 0.79% at trtol = 1. A 0.5/2 shift left the tune devices at 0.11 V of V_DS at fast_hot and raised the output gain by
   1.8 dB. Lower V_ref, cascoded expander followers and a 4/4 shunt were tried and dropped.

No operating point at +2 uA at slow_cold (open)
   Once the expanders had their fast followers, the stability bench's operating point at a DC input of
   +2 uA after done no longer converged at slow_cold (gmin and source stepping failed), so the two
   splitter-loop figures of that condition are missing. The calibrate, IMD and AC runs at slow_cold
   converge. At the corner's own 1.08 V the first operating point (0 uA, after done) fails in the
   same way and ngspice falls back to a transient one, which reads 176 and 135 degrees on the
   splitter, so those figures are not trusted; later conditions start from the previous solution
   and converge. In a closed-core scratch run at slow_cold the CMFB hold's feed sits 66 and 67 mV below its
   saturation at +2 and -2 uA, 2 mV above it at rest. With the faster hold (below) every operating
   point of the bench converges at slow_cold and 1.08 V, and the splitter reads 91.4 and 91.5 degrees
   at +2 uA after done. The failing device was not traced, so a weak state may remain.
   Separately, with the follower and ORA changes of the headroom note (commit d6637da) the point at
   1.2 V converges, and the two loops read 89.3 and 92.2 degrees; which change did it was not isolated.

Splitter oscillation under the tone
   In the first whole-circuit calibration the splitter oscillated near 1.2 MHz through every - state,
   the compressors rectified it, and the comparator input sat 200 to 450 mV below zero, so every
   trial after the MSB tied 4 to 4 and the search returned its start code. The followers on the
   compressors' source nodes had only 2 to 3 MHz of bandwidth, so at +-2 uA the nodes followed the
   gates and took gain and phase out of both loops, and the 80/1 geometric-mean mirror added a pole
   near 0.8 MHz. The followers are now fast (several 80/2 tune devices in parallel, 40 fF dominant
   capacitance), the mirror is 40/0.5, and each ORA has a lead zero (33 kohm and 1.5 pF on the input
   loop). The loops hold 62 degrees or more at every level and corner after done, and at least 58.5
   degrees while calibrating (the p loop at -2 uA at fast_hot). ngspice's default trtol of 7 had
   damped the oscillation into ringing in the held-code benches, so every transient that must show
   stability now runs at trtol = 1.

Steering spikes at the tone's edges
   The tone's steering put spikes of +20 and -12 uA into the input at each 10 ns edge. Both tone
   currents now reach the input through one RC of 100 kohm rppd and cap_cmim, which gives every edge
   the same first-order shape. At 150 ns it added 150 ns to the detection lag, so it is now 50 ns.

Calibration 7 to 8% high, then 3 to 4% low
   With the splitter stable, the calibration decided every bit by votes (8 of 8 or 0 of 8) but ended
   at 45.5, 45.6 and 44.8 kHz at typical, slow_cold and fast_hot. The comparator's edges came 450 to
   530 ns later than an AC run at the same code predicts, and that lag came on top of the filter's
   own AC lag, which the one-eighth tap no longer covered. Part of it is the 150 ns edge filter; in a
   scratch run at code 32 an ideal +-1.5 uA tone crossed 230 ns later than a +-0.15 uA one, which
   points at the splitter's n loop, whose gain falls with I_inn (26 nA in the + state) so that vinn
   settles in about 3 us. A quarter tap with 50 ns edges overshot to 40.4, 40.4 and 40.9 kHz. The
   tap is now three sixteenths (a unit and a half of eight). The lag itself is still open.

Detection lag traced to the integrators' charge mirrors
   We held a trial code with the tone on in a scratch deck (schematic, worktree before commit) and
   timed the crossings of x1p - x1n, x2p - x2n, vlpp - vlpn and cmp against the AC prediction, with
   the DAC's tone and with ideal current tones of +-1.5 and +-0.15 uA (10 ns edges) into the core
   input. With the three-sixteenths tap, cmp came 201.5 ns late at typical (code 23), 293.1 ns at
   slow_cold (code 28) and 173.9 ns at fast_hot (code 20). At typical, 36 ns of that is the
   comparator, 72 ns the DAC's edge filter and steering (DAC tone against the ideal +-1.5 uA one) and
   85 ns the large signal (+-1.5 against +-0.15 uA, which reads 9 ns). At slow_cold the parts are
   37, 73 and 175 ns. The splitter is not where the large-signal part arises. vinn does settle over
   about 3 us after the + edge (349 to 296 mV), but the charge that the n loop holds back is C times
   the step of vinn, which is no larger for the full tone than for a small one, and the AC prediction
   already carries it. The large-signal shift of x1, which would show any splitter delay, is 14 ns at
   typical and 95 ns at slow_cold (code 24), and with the charge mirrors of both integrators made
   ideal it falls to 4 ns, while that of x2 falls from 189 to 120 ns and that of vlpp - vlpn from 172
   to 108 ns. The large-signal lag therefore comes from the charge mirrors, whose pole falls with the
   term current that the tone swings over more than a decade, and from the rest of the low-pass
   integrator. Ideal CMFB mirrors made it larger (295 ns at slow_cold, code 24), so the CMFB's own
   delay is not the cause. Neither block was changed here.

Tone edge lead, with the tap at five thirty-seconds
   The delay of the DAC's edge filter and steering and the large-signal lag above do not show in the
   AC prediction, and the three-sixteenths tap only took them out of the calibrated f0 by leading
   every signal, which left the AC lag at -121.6, -188.3 and -80.7 ns (extraction, CI of 9085bb9).
   Each tone edge now also puts 250 fF times vdd of charge into the core input, through 2 Mohm so that
   it arrives over about 0.5 us and adds at most 0.6 uA to the tone. The - line drives its capacitor
   through an inverter, so each charge has the sign of its edge. In the held-code deck (schematic)
   the lead moved cmp's edges 198 ns earlier at typical and the compressor gates swung 5 mV further.
   Back at one eighth, the tap gave an AC lag of +136.6 ns at typical (extraction, worktree before
   commit), so it is now five thirty-seconds, one unit and a quarter unit of four in series.
   On the extraction (worktree before commit) the detection lag reads 57.9 and 156.4 ns at typical and
   slow_cold with this tap, and 47.1 ns at fast_hot in a run with the one-eighth tap (55.6 and
   154.2 ns at typical and slow_cold with that tap, so the tap barely moves it). The AC lag reads
   +11.8, -53.7 and +47.7 ns, and the calibration ends at 41.64 kHz (code 24), 42.44 kHz (code 27) and,
   with the one-eighth tap, 42.33 kHz (code 21). The lead is kept. Two rows stay open. At slow_cold the
   integrators' large-signal lag is about twice that at typical, and a fixed lead cannot span that
   spread inside an 80 ns window. The lead's charge, C times vdd, is even smallest at slow_cold.
   The AC lag spreads over 101 ns across the corners against a 110 ns window, so no tap fits all three
   with margin. Now that the crossings sit near their sampling edges, the decision offset (about 1% of
   the amplitude, or 37 ns of crossing) leaves one trial inside the dead band: bit 0 tied at typical
   (trial code 25) and bit 1 at fast_hot (trial code 22), until the offset trim is built.
   The stability bench at typical on the extraction (worktree before commit) reads the splitter loops
   at 64.6 to 92.3 degrees after done and 50.4 degrees for the p loop at -2 uA while calibrating,
   below the plan's 60. That bench leaves out the top cell and so the lead, and the tap is outside
   the splitter loop, but no run before the change was made to compare.
   With the larger CMFB and self sinks of the offset work merged as well, the CI run of 3b5c5ac on a
   clean clone reads a detection lag of 97.9, 176.5 and 52.0 ns at typical, slow_cold and fast_hot
   and an AC lag of +16.1, -58.7 and +39.7 ns. The sinks had not been run in the calibrate bench
   before the merge, and the 40 ns they added at typical is not traced yet (open).

Floating tone filter after done
   The first edge filter floated once ``cal_en`` fell. The operating point then failed without an
   error and ngspice fell back to a transient one, so every input level of the stability bench gave
   the same loop figures. A park device now holds the filter at vss after done.

CMFB margin at the tone's extremes read from drift
   Run at trtol = 1, the stability bench's CMFB figure at the x2 extreme of a settled 2 uA tone fell
   to 34.7 to 37.5 degrees with the old splitter and to -67.5 (typical) and -40.2 degrees (fast_hot)
   on the revised core. Scratch runs of the same 5 nA step show no ringing. At the extreme the heavy
   node has almost no common-mode restoring force, so it drifts, and the tone moves the operating
   point through zero inside the bench's window; the overshoot formula then divides by a final value
   near zero. The step was dropped. Every inner loop is now read in AC at frozen operating points
   (0 and +-2 uA of DC input, after done and while calibrating), from a current injected into a
   named node and node voltages only, so the deck will also serve the drawn core. A follower hold is
   read at the shunt's gate for a current into its held node, which gives T/(1 + T) up to the
   shunt's g_m, and the figure is the lower of the margin of T = H/(1 - H) and the bound
   2 asin(1/(2 M)) from the response's peak M. On the low-pass p hold at typical, against Middlebrook's
   injection across a break at the shunt's gate in a scratch deck, it read 49.6, 41.5 and 23.2
   degrees where the broken loop gave 49.7, 41.4 and 23.6 (0, +2 and -2 uA). The CMFB is read as
   the capacitor node's own return ratio, T = Y/(j w C) - 1, with C taken from Y at 20 MHz. It holds
   the GD self terms, which share the node. At rest it gives 51.8 (x1) and 53.4 degrees (x2) at
   typical, but at +-2 uA on x2 it crosses near 34 kHz at 31 degrees, where the common-mode injection
   also drives the differential state (ten times the common mode near 200 kHz). That reading is not
   yet separated from the filter's own loop and stays open.

Stability bench at 1.2 V at every corner
   The stability deck set ``.param vdd=1.2`` after the corner's own line, so ngspice ran every corner
   at 1.2 V. The line is gone, and the slow_cold and fast_hot runs now use 1.08 and 1.32 V. The
   startup, lp_offset and core_q decks carried the same line, which is gone from them too.

Follower hold margin at full scale (open)
   With the new method the integrators' ``fvf_cas`` holds read 23.2 to 49.9 degrees at typical,
   40.0 to 60 at slow_cold and 23.1 to 54.8 at fast_hot, worst on the low-pass holds at +-2 uA, and
   the broken loop confirms 23.6 degrees at typical. The loop has three poles within a factor of two
   of its 1.6 MHz crossover (the cascode's source, the 0.5/30 level shift's output at g, and s), and at
   full scale a fourth term: a current at s moves the output devices' current, which charges the
   integrating capacitor and so moves the tune device's gate. That path adds a zero near
   g_m,out / C, about 0.9 MHz at 5 uA, below the crossover. Doubling the dominant capacitor alone gave
   58.2, 53.1 and 24.4 degrees (0, +2, -2 uA, broken loop, typical), a 100 kohm lead resistor made it
   worse (36.5 at rest), and a 0.5/4 level shift at three times the current gave 65.2, 55.9 and 38.0
   but lost 104 mV of cascode room at fast_hot. The hold now has a 0.5/10 level shift on six bias
   units, which keeps the 0.5/30's V_GS at three times its g_m, and 0.25 pF: 64.1, 55.8 and
   35.6 degrees on the same loop, with the feed and cascode room as before. On the bench the holds
   now read 32.8 to 59.9 degrees at typical (low-pass holds at +-2 uA), 54.5 to 60 at slow_cold and
   33.8 to 59.9 at fast_hot.
   Q reads 1.025, 0.991 and 1.069 (1.012, 0.980 and 1.054 before), the low-pass lag -100.9, -189.5
   and -67.3 ns, IMD 0.73% at typical, start-up 42.1 us at typical, and the headroom bench's least
   margin -136.0 mV at slow_cold (-138.1 before). The typical calibration ends at 42.13 kHz (code 22)
   with 0.81% decision offset and 173.3 ns detection lag, and the power after done rises from 39.6 to
   47.6 uW with the four added bias units in each of the eight holds. The full-scale case needs
   a crossover well above the output devices' zero, with the cascode and shunt poles beyond it.

   A closer look at the low-pass p hold at -2 uA (schematic, typical) shows where the margin goes.
   The integrator node moves as much as s near 1.1 MHz, and five times more at 100 kHz, so the loop
   holds the integrator's own pole at full scale (g_m,out / C at about 1.1 MHz) inside it. The bench's
   figure there is set by the peak of the closed loop below the crossover, where the phase sits
   near -130 degrees over a decade. Tried in scratch copies of the stability deck (schematic,
   worktree before commit, low-pass holds, least margin at typical unless stated):

   * a wider shunt (four 4/4 units) raised the crossover but fell to 23 degrees, through the pole at g
   * a 20/0.5 cascode and a 1/1 shunt with 0.125 pF gave 46.8, but only 43.6 at fast_hot and 43.7 at
     slow_cold, where the short cascode cut the tune device's V_DS from 0.27 to 0.15 V and the short
     shunt halved its g_m at 4.9 uA
   * the dominant capacitor from d to s instead of to vss (a lead through s) gave 31 to 37 degrees,
     and the bench cannot read that loop, since s then has a second return
   * a 500 kohm rppd in series with the 0.25 pF capacitor (a lead zero near 1.3 MHz), with a 40/1
     cascode and a 2/2 shunt, gave 49.8, 49.1 and 49.5 degrees at typical, fast_hot and slow_cold over
     every hold, and on the extraction 46.6 at typical and 46.1 at fast_hot (runs stopped part way).
     It was dropped because the resistor is drawn as 16 segments in each hold (196 rppd in the core
     against 68), which made the extracted core six times slower to simulate (an operating point and
     two AC sweeps took 105 s against 16.5 s), far beyond the imd and calibrate benches' time limits
   * a pMOS in triode as the lead resistor (0.3/6 and 0.3/10, gate at vss) gave 46.3 and 45.6

   The lead zero is the one change that brought every hold above 45 degrees. It needs a compact
   resistor of about 500 kohm with few segments, or a drawing of bent resistors that the extraction
   keeps as one device. The layout now draws every resistor as one bent PCell, so the lead zero is
   the next attempt; it has not been run on that drawing yet.

   With bent resistors drawn as one PCell we tried the lead zero on the present hold (0.5/30 level
   shift on two bias units, 0.125 pF). Before, the stability bench read 24.1 degrees at least at typical
   on the schematic (hold 3 at -2 uA, worktree before commit), and 22.6 and 23.2 at typical and
   fast_hot on the extraction (CI of 9085bb9). Schematic runs below are scratch copies of the deck with
   cal_en low; the fast_hot ones run at 85 C and 1.32 V. Extraction runs are worktree before commit.

   * the resistor alone: 1 Mohm 41.0 and 1.5 Mohm 39.9 degrees at typical on the schematic. At
     1.3 Mohm, with the resistor on the vss side of the capacitor, 41.6 at fast_hot on the schematic
     but 26.2 on the extraction (hold 4 at +2 uA, peak 2.2). IMD on the extraction stayed at 0.865% at
     slow_cold (code 27). Dropped, since it gains 3 degrees on the drawing
   * 1 Mohm with a 40/1 cascode and a 2/2 shunt: 49.2 at typical on the schematic
   * 1.3 Mohm with a 40/1 cascode and a 1.5/1.5 shunt: 45.8 at fast_hot on the extraction (hold 2 at
     -2 uA, crossover 0.91 MHz). A sweep of the resistor in a copy of that run (holds 1, 2, 3 and 5
     at +-2 uA) read 46.1, 46.7, 46.8, 46.6 and 44.3 degrees at 0.9, 1.0, 1.1, 1.15 and 1.6 Mohm.
     With 1.1 Mohm the imd bench read 2.28% at slow_cold on the extraction (code 25), and failed at
     fast_hot on a singular matrix at the floating node between the resistor and the capacitor.
     Dropped
   * 1.1 Mohm, 40/1 cascode, 4/4 shunt: IMD 0.886% at slow_cold on the extraction (code 24), but
     43.3 degrees at fast_hot on the schematic (hold 3 at -2 uA)
   * 1.1 Mohm, 80/2 cascode, 2/2 shunt: 47.3 at fast_hot on the schematic. In the imd bench at
     slow_cold on the extraction the operating point at code 26 fell back to a transient one with the
     core off, so no figure

   The IMD comes from the shunt. At the same W/L of 1 a shorter shunt needs more V_GS at slow_cold
   (reverse short-channel effect), and g and d rise with it. In an operating point on the schematic at
   slow_cold, g at rest is 0.314 V with the 4/4, 0.334 V with 2.5/2 and 0.358 V with 1.5/1.5, and d
   at +-2 uA reaches 1.019 V (low-pass holds) and 1.058 V (CMFB hold) with the 4/4, and 1.039 and
   1.072 V with the 1.5/1.5, against 1.08 V of supply, which leaves the 10/4 feed 8 to 41 mV of V_SD.
   At fast_hot the shunts' g lie within 8 mV of each other. A 0.5/20 level shift with the
   40/1 cascode and a 2/2 shunt brings d back to 1.015 and 1.055 V at slow_cold, but at fast_hot leaves
   the cascode 0.109 V and the tune device 0.105 V at full scale (0.131 and 0.135 V with the present
   hold), so it was not run further. The extraction needs the small shunt gate, which the lead zero
   alone cannot replace. A shunt with a small gate and the 4/4's V_GS at slow_cold (W/L near 2 at
   L = 2 um, say), or more room for the feed, is the next thing to try.

   The stability bench's operating point at +2 uA with cal_en low failed at slow_cold on the extraction
   (gmin and source stepping), and ngspice's transient fallback came up with the core off (x1 at
   12 mV), where every hold reads 60 degrees with its crossover near 20 kHz. A DC sweep of the input
   from the point at rest reaches +2 uA in the normal state (x1 at 0.435 V), so the bench was at fault.
   A node set of V_ref and the integrator nodes at 0.4 V now starts each point there. On the extraction
   at slow_cold (a copy of the bench with the node set, worktree before commit) every point converges,
   the holds read 44.0 degrees at least (hold 4 at -2 uA) and the common-mode reading on x2 40.1. At
   typical and fast_hot the bench with the node set reads 22.6 and 23.2 degrees as before (extraction,
   worktree before commit).

   Next we looked for a shunt with a small gate and the 4/4's V_GS at slow_cold. Operating points of
   the schematic with the 40/1 cascode and the series resistor (worktree before commit) give the shunt's
   gate at rest on hold 1 and the feed's V_SD at +2 uA on hold 4 and on the CMFB hold:

   =====  ========================  =================  ====================  =====================  ================================
   Shunt  g at rest, slow_cold (V)  Feed, hold 4 (mV)  Feed, CMFB hold (mV)  Least g, fast_hot (V)  Least cascode V_DS, fast_hot (V)
   =====  ========================  =================  ====================  =====================  ================================
   4/4    0.309                     60                 21                    0.139                  0.144
   4/2    0.305                     67                 35                    0.116                  0.112
   4/1.5  0.306                     70                 40                    0.109                  0.102
   4/1    0.310                     70                 44                    0.102                  0.090
   3/2    0.320                     56                 22                    0.134                  0.138
   3/1.5  0.320                     57                 26                    0.126                  0.128
   2/1    0.342                     44                 15                    0.140                  0.149
   =====  ========================  =================  ====================  =====================  ================================

   At fast_hot g is taken at rest and the cascode at rest and at +2 uA. At L = 2 um the 4/4's V_GS at
   slow_cold needs a W/L near 1.8, but at fast_hot a W/L of 2 sits 23 mV lower, and the shorter and
   wider the shunt, the more its V_GS spreads between the corners. There is no small gate that matches
   the 4/4 at both, so the fast_hot cascode room is what a small shunt costs.

   Margins in scratch copies of the stability deck (schematic, cal_en low, worktree before commit),
   with 1.1 Mohm and 0.125 pF: the 4/2 read 42.6 degrees at fast_hot, the 4/1.5 45.5, the 3/1.5 47.1 at
   fast_hot but 41.4 at typical, and the 4/1 48.4 at fast_hot and 40.4 at typical (crossover 3.9 MHz).
   The 2/2 with 1 Mohm read 44.6 at typical with the resistor on the vss side. The wider shunts' g_m
   raises the crossover into the poles at t, g and s. A larger capacitor with a smaller resistor brings
   it down again. With 0.26 pF and 0.55 Mohm the 4/1 read 52.6 and 51.8 degrees at typical and fast_hot,
   the 3/1.5 51.2 and 50.4 (47.7 at slow_cold on the points that ran), and the 4/4 44.9 at typical.

   On the extraction the 3/1.5 with 0.26 pF and 0.55 Mohm gave 0.864% of IMD at slow_cold (code 25),
   but only 43.9 and 43.8 degrees at fast_hot and typical (hold 4 at +2 uA, crossover 1.1 MHz). The
   drawing puts 98 fF of wiring on hold 4's d, 40 fF of it to the CMFB hold's d, and 37 fF on g. The
   wiring on d is not behind the resistor, so with 0.26 pF it adds a pole near 4 MHz. Copies of the
   fast_hot run with only the values changed (holds 3 and 4 at +-2 uA) read 44.6 with 0.8 Mohm and 42.7
   with 0.4 Mohm, 46.4 with 0.37 pF (47.1 with 0.7 Mohm), and 48.6 at both corners with 0.49 pF.

   The 3/1.5 shunt, the 40/1 cascode and 0.49 pF in series with 0.55 Mohm (zero near 0.6 MHz) were then
   run on the extraction (worktree before commit). The stability bench reads 47.2 degrees at least at
   fast_hot (hold 1 at +2 uA) and 46.4 at typical, where the least hold is 49.7 and the figure is set
   by the common-mode reading on x2. IMD at slow_cold reads 0.834% (code 24), against 0.886% with the
   4/4 shunt in the first round, and the headroom bench's least margin at slow_cold is -139.2 mV (CMFB
   cascode on x2p, as before). But IMD at fast_hot rose to 1.205% (code 18, product at 84 kHz), against
   0.916% (code 21) with the hold of main's head on the same bench. The imd bench's AC sweeps give Q =
   1.139 at fast_hot there, against 1.058 before, so the hold now adds phase to the integrators near
   f0. The likely causes are the lower loop gain at f0 with the larger capacitor and the cascode's 16
   mV less room at fast_hot. Dropped. Stability at slow_cold and the ac bench were not run on it. A
   next attempt would keep the shunt and the series resistor and look for loop gain at f0, for example
   with the wiring on d kept short and away from the CMFB hold, so that a smaller capacitor serves.

Headroom on the revised core (open)
   The headroom bench, rewritten as a list of stacks judged on node voltages with each device's own
   saturation, finds 50 of 125 stacks negative at one corner or more on the revised core (least
   margins -182, -138 and -291 mV at typical, slow_cold and fast_hot). Waveforms of full-scale runs
   confirm the main ones. The CMFB sink cascodes sit at 20 to 25 mV of V_DS while they carry 2 to
   3.8 uA, because their source follows the V_GS of the narrow 1/4 diodes while x1 and x2 fall to
   0.21 to 0.29 V. The ORA's 2/2 common-gate pMOS carries 1 uA at IC 7 with only 82 to 89 mV, so it
   runs in triode. The cascoded followers' feeds lose their room once the 4/4 shunt (up to 12 uA in
   the CMFB hold) and the 0.5/30 level shift lift the drain to within 68 mV of vdd. At fast_hot the
   follower bias units, the follower cascodes, the geometric-mean tune device and the compressors
   fall below 4 Ut at full scale.

   The fast followers' 10/1 shunt had only 0.12 V of V_GS at 2 uA at fast_hot, below the 4.5 Ut that
   their 4/4 bias units need. The shunt is now 5/0.5, whose V_GS is 42 mV higher at the same W/L with a
   quarter of the gate area. The geometric-mean follower, whose shunt carries down to 0.8 uA, has a
   2.5/0.5 shunt and a 0.5/6 level shift for its tune device. The higher follower gate cost the
   expanders' feeds their room at slow_cold (-31 and -39 mV in a scratch run), so their level shift is
   now 0.5/7, which keeps their least tune V_DS within 22 mV of the old one and leaves the feeds 2 and
   11 mV. The ORA common-gate pMOS now have their wells on vdd. The body effect lifts iin and nin by
   about 0.1 V, which the compressors and the ORA bias can spare. A narrower or longer common gate does
   not help, since it gains as much V_SG as its V_DSsat grows.

   In the headroom bench (schematic, commit d6637da) the common gate went from -131, -79 and -181 mV to
   -50, -15 and -85 mV at typical, slow_cold and fast_hot, and the compressors at fast_hot from -53 to
   +72 mV. The fast followers' bias units and the splitter's tune devices are now positive. The ORA
   cascodes lost 3 to 7 mV, and the n one 72 mV at fast_hot, where both now read -29 and -38 mV. At
   fast_hot 36 stacks fail instead of 43, at slow_cold 17 instead of 16, and the least margins are
   unchanged (-182.2, -138.1 and -291.0 mV), set by the CMFB sinks. In the ac bench Q reads 1.013,
   0.981 and 1.050 and the low-pass lag -140.8, -208.1 and -109.1 ns, 16 to 27 ns less than before.

   The fixes cost some IMD and loop margin, though every row that was met still is. IMD reads 0.764%,
   0.852% and 0.870% at typical, slow_cold and fast_hot (0.703, 0.835 and 0.786% before). Runs at
   fast_hot with one change undone read 0.829% without the geometric-mean follower's change, 0.841%
   with its 0.5/2 level shift kept (its tune device then at -78 mV), 0.844% with the wells back on the
   sources and 0.955% with the old shunts and expander level shift. At fast_hot the splitter loops lose
   up to 13 degrees at rest and at +2 uA, the n loop's unity gain at +2 uA falls from 0.55 MHz to 78
   kHz, and the least splitter margin is 48.2 degrees (49.1 before). The typical calibration ends at
   code 23 and 42.50 kHz with a decision offset of 0.72% and a detection lag of 191.3 ns, and the
   typical startup settles in 42.6 us.

   The CMFB sinks cannot be saturated at the peak with stacked diodes. The cascode's source sits at the
   V_GS of the 1/4 mirror diode, up to 0.52 V at 3.8 uA, while x1 and x2 fall to 0.21 to 0.29 V, and a
   1/4 sink at 3.8 uA needs 12.4 Ut on its own. We tried four 2/2 units a sink with four 20/2 cascodes
   from a fixed bias (a pair of 20/2 replicas over a 2/4 diode at I_tun). In a scratch run of the four
   full-scale conditions the CMFB stacks came to -26, -5 and -97 mV at typical, slow_cold and fast_hot,
   but the ac bench (schematic, worktree before commit) gave Q = 0.877, 0.884 and 0.771. A fixed cascode moves the sink's V_DS against the diode's as the current changes,
   and the likely cause is the sink's small-signal gain falling below one, so that the cross-coupled
   terms no longer balance the GD terms. Dropped. The sink's V_DS must track its diode's and still stay
   below the node. A level-shifted diode would do that, but the gain of the loop it adds inside the
   mirror follows the sink current over its range of about 190 to 1.

IMD 1.96% at slow_cold with the faster hold
   The whole run of the drawn core (CI on a clean clone of e03f99b) missed two rows at slow_cold that
   had been met: IMD read 1.96% and the calibration ended at code 63 (74.3 kHz), every bit voting
   "f0 too low" with cmp's edges 5 us behind the AC prediction. Scratch imd runs at slow_cold put the
   cause in the integrators' holds: 1.07% on the schematic with the faster hold (0.5/10 level shift on
   six bias units, 0.25 pF) before the second shunt unit, 1.57% on the schematic with both, 1.13% on
   the extraction with the faster hold and one shunt unit, and 0.88% (one unit) and 0.89% (two units)
   on the extraction with the hold as before (0.5/30 on two bias units, 0.125 pF). The faster hold is
   therefore taken out again. The holds' margin at full scale falls back to about 23 degrees, which
   stays open.
   With the old hold, the CMFB's two shunt units (see the second operating point, under Layout) cost
   the calibration at slow_cold (code 29, 44.37 kHz, detection lag 622 ns on the extraction) and IMD
   at fast_hot (1.04%), where one unit gave code 27 and 42.32 kHz. The second unit is taken out, so
   the second operating point is open again. With one unit the extraction still gave 1.006% of IMD at
   fast_hot, against 0.870% on the schematic with the follower and ORA headroom changes (commit
   d6637da) and 0.79% before them. Those changes, which moved no least margin of the headroom row,
   are taken out as well, and the fast follower keeps its one definition with the level shift as its
   parameter (0.5/2 on the compressors, 0.5/10 on the expanders).

Calibration 10% high at ss, 85 C, 1.08 V
   No locked or crossed corner ran slow transistors at 85 C until every crossing of process, supply
   and temperature joined corners/crossed.toml. There, with the passives at wcs, the calibrate bench
   on the extracted core ended at code 57 with f0 = 46.32 kHz (+10.3%) and a detection lag of 648 ns,
   every bit decided by votes, while the code nearest 42 kHz by AC is 49. The imd bench read 1.80% at
   code 49 (commit d522bf8). With code 49 held in the trial state and the DAC's tone running, the
   comparator input crossed zero 690 ns after its sampling edges, against 144 ns at typical.

   The feeds of the low-pass integrator's holds and of the feedback terms' holds, the pMOS that copy
   I_tun into each ``fvf_cas``, kept only about 55 mV of V_SD there, under the 0.5/30 level shift and
   the cascode. At the tone's peaks, where these holds carry their largest shunt currents, the feeds
   left saturation and lost about a fifth of I_tun, so the core ran slower under the tone than its
   AC response. The search reads every nanosecond of lag as 0.013% of f0 too low and kept raising the
   code.

   These holds now take a 0.5/20 level shift (``shift_length`` of ``fvf_cas``, ``gd_term`` and
   ``integrator``), which lowers the feed's drain. The same crossing then gave a crossing delay of
   -23 ns at code 49, a calibration to code 49 and 42.60 kHz with a detection lag of 4.8 ns, and IMD
   0.77% (extracted core, scratch and bench runs of this change alone). The cascodes of these holds sit
   about 80 mV nearer their knee at ff, 85 C. The headroom bench's least margins did not move
   (-180.6 mV at typical, -218.1 mV at slow_hot_low), and the stability bench's least phase margin
   went from 22.2 to 24.5 degrees at typical.

IMD 1.12% at ff, -40 C, 1.32 V
   At the code nearest 42 kHz at ff, -40 C, 1.32 V with the passives at bcs (code 8, the bottom of the
   tuning range), the imd bench read 1.12% on the extracted core (commit d522bf8), with 2f1 - f2 the
   largest product. The IMD rose as I_tun fell, and across the crossings it was largest at the lowest
   codes.

   The feedback terms' charge mirrors set it. Each term's diode node q holds back a current of about
   C_q (n_p / n) d(v_in - v_c)/dt, with C_q the gate and junction capacitance on q. The term's current
   swings over more than a decade under the two tones, so the lag that this causes swings with it, and
   at a low I_tun, where the term currents are small, it bends the band-pass output. A 0.4 pF
   capacitor from each feedback term's gate to its output (C_q n_p / n is about 0.33 pF, plus
   wiring) puts that current back into v_c.

   With the capacitor alone the imd bench read 0.87% at fast_cold_high (code 9), 0.72% at typical and
   0.90% at fast_hot, but 0.99% at slow_cold (code 28). With the level shift above as well, imd reads
   0.93% at fast_cold_high, 0.78, 0.86 and 0.78% at typical, slow_cold and fast_hot, 0.87% at
   slow_hot_low, 0.91% at ss, -40 C, 1.08 V with the passives at bcs, 0.79% at tt, -40 C, 1.32 V and
   0.80% at ff, -40 C, 1.08 V (extracted core, the circuit of commit 3f5c999). The capacitors move f0
   by about one code at some corners.

Low-pass holds' margin after the 0.5/20 level shift (open at full scale)
   The 0.5/20 level shift that keeps the low-pass holds' feeds saturated (above) cost those holds 3
   to 16 degrees. On the stability bench's reading of the extracted core of e8b33a0 they read 42.7,
   39.3, 40.4 and 39.1 degrees at slow_cold (hold 3 at +2 uA, hold 4 at +2 uA, hold 3 at -2 uA,
   hold 4 at -2 uA) and 40.1 for hold 4 at -2 uA at typical. In a scratch copy of the same
   extraction with only their shifts set back to 0.5/30 they read 46.0, 55.1, 55.7, 42.7 and 44.1.
   The shorter shift's follower is faster and lifts the crossover to 1.3 to 2.1 MHz, into the poles
   at t, g and s. The wiring on the holds' d is 98 and 73 fF, about as large as their 125 fF
   capacitor. The bench now prints these four readings as a row of their own
   (lowpass_hold_stability).

   On the side whose terms carry most at full scale the hold's loop also holds the integrator's own
   pole. A current at s moves the output devices, which charge the integrating capacitor and so move
   the tune device's gate. Below g_m,out / C, about 1.5 MHz there, the loop has two integrations, and
   its phase sits near -155 degrees from 0.3 to 2 MHz (Middlebrook's double injection across a break
   at the shunt's gate, scratch deck on the extraction, typical, +2 uA). That case (hold 4 at +2 uA,
   hold 3 at -2 uA) read 24.5 and 25.7 degrees at typical and 25.1 and 26.4 at fast_hot with either
   shift.

   Each low-pass hold's dominant capacitor now returns to vss through a lead resistor: 0.2 pF behind
   400 kohm, a zero near 2 MHz (``fvf_cas`` takes the capacitor's far plate as port cb and its side as
   cd_side; the resistors are XRZP and XRZN in filter_core). A resistor alone behind the 0.125 pF
   reached only 43.9 degrees at slow_cold in a scratch copy with an ideal resistor (300 kohm). The loop
   gain at f0 goes as 1/C on d, and the ac bench's low-pass lag grows by about 0.37 ns at typical and
   0.44 ns at fast_hot for each femtofarad added there, so the capacitor stops at 0.2 pF. Tried on the
   extraction (signoff sim, a worktree each or the working tree, before commit), with the low-pass
   holds' least reading, Q, the low-pass lag and IMD at typical / slow_cold / fast_hot:

   ==================  ==================  =====================  =======================  ===================
   Lead                Least hold (deg)    Q                      Low-pass lag (ns)        IMD (%)
   ==================  ==================  =====================  =======================  ===================
   none (e8b33a0)      24.5 / 39.1 / 25.1  1.001 / 0.962 / 1.055  57.9 / -10.4 / 82.6     0.78 / 0.86 / 0.78
   0.3 pF, 500 k       39.1 / 46.8 / 38.2  1.028 / 0.981 / 1.092  120.9 / 39.7 / 158.7    0.75 / 0.83 / -
   0.4 pF, 700 k       41.8 / 45.4 / 42.2  1.047 / 0.995 / 1.118  161.7 / 72.0 / 202.5    0.75 / 0.83 / 0.75
   0.5 pF, 600 k       45.5 / 48.1 / 45.3  1.064 / 1.007 / 1.143  198.3 / 100.2 / 246.8   0.75 / 0.82 / 0.75
   300 k, 2 units      33.1 / - / -        1.011 / 0.969 / 1.069  75.5 / 2.0 / 106.2      0.93 / 0.86 / 0.73
   0.2 pF, 400 k       33.9 / 46.8 / 33.0  1.012 / 0.970 / 1.070  85.1 / 11.3 / 115.2     0.78 / 0.85 / 0.77
   ==================  ==================  =====================  =======================  ===================

   The first row is the CI of 09247ca for Q, lag and IMD (the same core; the ac bench on e8b33a0 read
   the same Q and lag at typical and fast_hot). Only the 0.5 pF lead brings every reading to 45
   degrees, but it leaves Q 0.007 under its limit at fast_hot and adds 110 to 164 ns of low-pass lag in
   AC. At fast_hot its calibration still ended at code 22 (43.01 kHz), but the AC run that the
   detection lag is timed against moved with the lag and the comparator's edges did not, so the
   detection lag fell to -41.9 ns, outside the 0 to 80 ns row that holds there now (65.3 ns in the CI
   of 09247ca).

   The fifth row keeps the 0.125 pF and adds nothing on d: 300 kohm behind it and two follower units
   in each hold (two 0.5/20 level shifts, each on two bias units, the same V_GS at twice the current,
   so the pole at g rises). In a scratch copy of the extraction with the resistor's length changed it
   read 46.6 degrees at least at slow_cold, but drawn, it raised IMD to 1.104% at ff, -40 C, 1.32 V
   (code 9), 0.94% at ss, 85 C, 1.08 V and 0.93% at typical, so it was dropped; its stability runs at
   slow_cold and fast_hot were stopped for time.

   The 0.2 pF lead is kept. It brings every low-pass hold at slow_cold back above 45 degrees and hold 4
   at -2 uA at typical to 52.1, and raises the full-scale case from 24.5 to 33.9 degrees at typical and
   from 25.1 to 33.0 at fast_hot, which stays open. With it the calibrate bench ends at code 26, 27 and
   22 at typical, slow_cold and fast_hot (42.70, 41.79 and 42.25 kHz, detection lag 71.1, 44.7 and 46.3
   ns), at code 50 and 42.67 kHz at ss, 85 C, 1.08 V and at code 9 and 42.47 kHz at ff, -40 C, 1.32 V,
   where imd reads 0.88% and 0.92%. The headroom bench at slow_cold reads the same margins on these
   holds' feeds as before, within 0.5 mV (least -132.5 mV on the core, as before). At every crossed
   corner (the calibrate and imd benches through signoff sim on corners/crossed.toml, read from their
   logs) the calibration ends within 4% of 42 kHz, from 41.97 to 43.42 kHz, and IMD reads 0.72 to
   0.92%. The lead zero moved the detection lag down by 7 to 23 ns where runs before and after it
   exist: at ss, -40 C, 1.32 V it now reads -7.7 ns, outside its 0 to 80 ns row, which held there
   before, and at tt, -40 C, 1.08 V f0 ends at 42.86 kHz, 15 Hz above the stretch limit (42.71 kHz
   before). Both stay open in signoff/pending.

Low-pass offset and Q over mismatch (open)
   The lp_offset row read a sigma of 97.6 nA over 16 samples on the extraction and 78.3 nA on the
   schematic (CI of 9085bb9), against 42 nA, and quality_factor_mismatch read Q = 1.159 in one of
   8 samples on the extraction. The kit's mismatch models draw one threshold shift a device,
   3.9 mV (nMOS) and 2.2 mV (pMOS) over sqrt(WL in um2), with a small mobility and an absolute
   W and L term, so a 1/4 nMOS unit carries 1.95 mV. We found the contributors with a scratch
   copy of the schematic at typical without mismatch: a 1 mV source in series with the gate of
   each device, or of each group of parallel units, one at a time, read against the DC at the
   comparator input (held code 22 during a trial, tone off) and against the AC Q at code 22.
   Scaled by each device's sigma, the rest offset adds up to 43.9 nA, of which the CMFB's 1/4
   sink mirrors give 28 nA (about 11 nA a device on integrator 1 and 9 nA on integrator 2), the
   splitter's ORA bias sinks and sources 18 nA, the 1/4 self sinks 11 nA, the integrators' 50/0.5
   charge mirrors 11 nA (band-pass) and 8.5 nA (low-pass), the CMFB's pMOS mirrors 14 nA and the
   tune devices and current copies of the fvf_cas holds about 13 nA. Q's sigma adds up to 0.051,
   0.040 of it from the self sink mirror and 0.018 from the replica's 50/0.5 mirror.
   First attempt (commit 5f7c502): self sink units 1/4 to 4/16, CMFB sink mirror units 1/4 to 2/8,
   both at the same W/L and V_GS, and the replica's mirror 50/0.5 to 100/1, which carries no
   signal. The schematic's sigma fell from 78.3 to 62.6 nA (lp_offset, typical, 16 samples). On
   the extraction the 8 samples of the ac bench at typical read Q = 1.035 to 1.142 (sigma 0.034),
   against 0.943 to 1.159 before, but the nominal Q rose from 1.015 to 1.065 and the low-pass lag
   moved from -121.6 to -106.8 ns. At fast_hot (ac, extraction, no mismatch) Q read 1.124 against
   1.058 before, outside the plan's aim of 0.95 to 1.05, so the change was taken out again (tried
   and dropped). lp_offset and imd were not run on the extraction with it.
   Second attempt: the CMFB sink mirror at 2/8 and the replica mirror at 100/1, with the self sink
   left at 1/4. On the extraction (ac, no mismatch, worktree before commit) Q read 1.059 at typical
   and 1.107 at fast_hot, so most of the rise came from these two (tried and dropped; lp_offset
   was not run with it).
   Cause of the rise: in scratch copies of the schematic at code 22 (typical) and 21 (fast_hot), a
   1% rise in the self sink current lowers Q by about 0.01. The replica's 50/0.5 mirror copies
   about 3% high by channel-length modulation, its output at tself sitting 0.5 V below its diode,
   and the GD terms' charge mirrors carry a like excess into x1. A 100/1 replica mirror copies 3%
   less (200.0 against 206.2 nA in the sink's input at typical) and moved Q from 1.012 to 1.044,
   and a 100/0.5 or 200/0.5 one did the same (1.042, 1.046). The replica mirror must therefore
   keep the charge mirror's size. The self sink itself moves Q little. At 4/16 its output copies
   4.5% above its input at x1's V_DS (the 1/4 unit 4.3%), and Q moved by +0.001 at typical and
   +0.009 at fast_hot, which fits the lower g_ds at x1 (0.072 against 0.101 uS at typical, on
   24 pF). So the guess of lost damping was right, but it is the smaller term. At 2/8 (0.087 uS)
   the move is +0.000 and +0.005, and the CMFB sink mirror at 2/8 adds +0.003 at both corners.
   Third attempt (kept, commit fda4fdf): CMFB sink mirror units 2/8 and self sink units 2/8, with
   the replica mirror left at 50/0.5. With equal sinks the extraction read Q = 1.031 at typical
   and 1.082 at fast_hot (ac, no mismatch, worktree before commit), more than the schematic
   copies gave. The two output sinks are therefore 2.04/8, 2% above their mirror input, which
   makes up for the damping of the 1/4 unit's g_ds and centres Q. The width was set from these
   two extraction figures and the 0.01 per 1% found above. The sinks add equal current on both
   sides, which the CMFB takes up, so to first order they leave the differential offset alone.
   Results of fda4fdf on the extraction (ac without mismatch): Q = 1.005, 0.962 and 1.056 at
   typical, slow_cold and fast_hot, against 1.015 (CI of 9085bb9), 0.982 (e0c713e, in a scratch copy
   of the tree) and 1.058 before. The low-pass lag at typical is -114.3 ns against -121.6 ns. The ac
   bench's 8 samples at typical read Q = 0.933 to 1.070 (sigma 0.047) against 0.943 to 1.159, with
   sample 6 at 1.034. lp_offset at typical reads 65.4 nA over 16 samples against 97.6 nA (limit 42
   nA) and 64.4 nA on the schematic against 78.3 nA. imd at typical reads 0.835% (limit 1%), and its
   waveform repeats every 250 us from the first beat on. In the worst lp_offset sample (16, 126 nA)
   the low-pass difference rests at 10.5 mV and the tone swings it between -301 and +339 mV, with no
   turn larger than 1 mV between the tone's peaks. Every Q sample is now within 0.85 to 1.15 on the
   extraction, while lp_offset still misses. Slow_cold's Q moved by -0.020, the most of the three
   corners.
   What limits the offset: with every device of these cells at zero mismatch the splitter and the
   fvf_cas holds still give 22 nA at rest, and the tone scales the rest figure by about 1.8, so
   the 42 nA budget cannot be met by matching in the expander, CMFB and integrator cells alone.
   The splitter's ORA bias sinks (five 4/4 units) are the largest single term at about 12 nA per
   side.
   Outside the splitter and the fvf_cas holds, the CMFB's 50/0.5 pMOS mirrors (14 nA) and the
   integrators' 50/0.5 charge mirrors (11 and 8.5 nA) are the largest. They are not yet changed,
   because a charge mirror's length sets its copy error and with it Q, as the replica showed.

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

Model
-----

Tone run started from the model's steady state
   The model bench first started its transistor tone run with ``.ic`` on the four capacitor nodes,
   mapped from the model's steady state at that tone phase by a class-AB log law, and read one
   period. At slow_cold the model then calibrated to code 29, where the transistors give 43.78 kHz
   against the row's 43.68 kHz, while the last calibrate run on transistors had ended at 27. A
   from-rest tone run at slow_cold, code 28 in a trial, settled over five periods (periods 2 to 4
   agree within 0.4 ns) showed the cause: against it the start was off by -18.6, +2.8, -2.2 and
   +13.7 mV on x1p, x1n, x2p and x2n, about 537 nA at the comparator input, which decays only with
   the filter's own mode and still moved the read edges by about 165 and 100 ns. The common mode of
   each pair rises under the tone with the other pair's swing and lags the state, so no static law
   gives it. The model's phase was not the cause: in the fit's own state it agreed with the
   transistors within 0.44 degrees. The bench now runs the transistors for two tone periods from
   the model's start at the tone run's own tolerances and hands the four node voltages to the tone
   run. Settling at trtol = 7 was tried first and dropped: six clocks left the edges 14 ns off, and
   twelve clocks stopped one typical seed with "timestep too small" at ibias. With the settled start
   the unsampled runs calibrate to 25, 28 and 22 at typical, slow_cold and fast_hot (42.04, 42.87
   and 42.61 kHz on transistors at those codes).

Operating point lost after a code change at slow_cold
   With 16 seeds at slow_cold, two runs of the model bench (samples 6 and 12) stopped in the fit
   session: after ``alter`` moved the code from 16 to 36, dynamic and true gmin stepping and source
   stepping all failed and ngspice fell back to a transient operating point, which the runner
   counts as a failure. The session had ``.option noopiter``, which skips the plain Newton
   iteration and goes straight to gmin stepping. Without it both seeds converged, but the next run
   of 16 seeds stopped on sample 15 in the same way, and that seed found no operating point at code
   36 even from scratch. Its transient fallback ramped the sources into a state with the core off
   (V_ref 33 mV, every capacitor node near 10 mV), which is the same trap the stability bench met at
   slow_cold. The fit and final sessions now start V_ref and the four capacitor nodes at 0.4 V with
   a node set, as the stability bench does. In a copy of sample 15's deck every operating point
   then converged by gmin stepping, and code 36 gave 50.7 kHz against 32.6 kHz at code 16.

Mismatch samples without an operating point at slow_cold
   Adding the layout's substrate ties changed the order in which the extraction lists the core's
   devices, so each seed drew its mismatch onto other devices. Three of the 16 slow_cold seeds of
   the model bench then gave no figure: samples 8 and 13 found no operating point from the node set
   of V_ref and the capacitor nodes (gmin and source stepping failed, and ngspice's transient
   fallback came up with the core off, V_ref 32 mV), and sample 1 met a singular matrix at the
   tone edge lead's node in the operating point of each of its fit's AC runs. Each sample now
   first takes the operating point of the same circuit at its corner without mismatch (the kit's
   sections without _mismatch) and starts every node of its fit and final sessions there. The
   first cut also set the kit resistors' thermal nodes (dt), and in the CI of that cut typical
   seed 10 met a singular matrix at a node between a resistor and a capacitor in the operating
   point of each of its AC runs; without the thermal nodes that seed's fit ran clean. In ``signoff sim`` of the model bench at the three
   corners all 48 seeds then gave a figure with no singular matrix and no failed stepping in any
   log, and the 13 slow_cold seeds that gave one before read the same f0 within 1 Hz.

KLU on the model's tone run
   KLU was 10% faster on the tone run and agreed with the default solver at typical (0.01 nA,
   0.03 ns), but on another run it printed "singular matrix" while finding the operating point,
   which the runner treats as a failure. The tone run uses the default solver.

Calibration logic
-----------------

Trim overshoot when the offset shows only in the last trial (open)
   The first trim search stepped 32 units (142 nA) at its first move and halved only when the
   direction reversed. In tune_sar's testbench an offset of 61 nA against an ideal code 0.1 LSB
   above the last trial (case trim_fine_plus) agrees only in that trial's four vote periods. The
   trim went to -32, -16, 0 and -8 units, never came within the 8 nA that the residual of that
   trial leaves, so all four periods tied and the code ended at 24 instead of 25 (about -2.6% of
   f0). In the typical calibrate run of the same logic on the extracted core the trim walked
   -142, -71, 0 and -35.5 nA through bit 1's trial (code 25, 42.04 kHz, decision offset -0.74%).
   Three other schedules were tried in the testbench and, for the last, on transistors:

   - halving at every move: trim_fine_plus passed, but offsets beyond the range stopped at 60
     units and six cases failed;
   - the first step held to 16 units in the second-last trial and 8 in the last: trim_fine_plus
     passed, and a new case at 45 nA (trim_fine_45_plus) failed;
   - the same, halving at every move once the walk had reversed, with the settle period of each
     trial stepping the trim too: all 325 cases passed, but the calibrate run at typical on the
     extracted core (scratch worktree) stepped the trim 32 units in the settle period of bit 2's
     trial, whose samples still carried the transient of the code change from 24 to 28. The
     halving then left steps of one or two units, the trim ended at +66.6 nA and the decision
     offset read 4.61% against the 2% row. The same logic at slow_cold ended well (code 27,
     41.95 kHz, trim -17.8 nA, decision offset -0.06%).

   The design keeps the held first step (16 and 8 units in the last two trials) with halving at
   each reversal, in vote periods only. With it the calibrate run at typical on the extracted core
   (scratch worktree) walked the trim -71, -35.5, 0 and -17.8 nA through bit 1's trial and ended at
   code 25, 42.04 kHz, with a decision offset of 0.17%. trim_fine_45_plus stays in the testbench
   as a known miss.
   Four vote periods of sign-only samples cannot bring the trim within 8 nA of an offset that
   shows first in the last trial, unless the trim gets more periods, which the 182 clocks do not
   leave. The minus pair of the new fine cases was first written with the wrong expected code (25
   for an ideal of 24.9, where the testbench's own nearest-code rule gives 24).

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

Chatter at balance
   With both inputs equal behind the 200 kohm R_LP pair the comparator toggled rail to rail at about
   10 MHz with +-3 mV at its inputs, at every corner, and in the calibrate run some crossings gave
   three edges. In the analog top at fast_hot it self-started at rest, which forced sub-nanosecond time
   steps and made the first headroom run time out. Held within 0.07 mV of balance it still oscillated,
   so kickback into R_LP was not the main cause. Two loops inside the comparator were: the first-stage
   output drove the input pair into triode, which swung the tail and the mirror node by about 45 mV,
   and the second stage's current source went in and out of triode and kicked the shared bias line by
   35 mV. The pair now has pMOS cascodes with their gates at vss, a small clamp holds o1 about one V_GS
   above o2 once the decision is made, and the second stage is biased from a replica of its input
   device on the mirror node, off the bias line, so o2 trips at o1 = a at every corner. Hysteresis
   (1.2 mV, 14 ns slower and still chattering), neutralising capacitors and a symmetric OTA (offset
   sigma 3.2 mV) were tried first. Every crossing of the typical calibration now gives one edge.

Delay timed from the wrong point
   Moved to the 66 mV decision common mode, the comparator bench timed from the source current gave
   ramp delays of 52.9, 64.3 and 62.2 ns at typical, slow_cold and fast_hot. 44 to 49 ns of that is
   R_LP times the comparator's pin capacitance, which the AC prediction of the calibration's crossing
   already holds, so the bench counted it twice. Delays are now timed from the crossing at the
   comparator's own pins, and the source-timed figures are printed beside them.
   With the three-sixteenths tap the comparator decides at about 130 mV of common mode (the median of
   the crossings in a typical calibrate run), so its benches now run there. The cascoded comparator
   gives ramp delays of 32.5 to 45.5 ns from its pins and 61 to 73 ns from the source current, and
   by an estimate from the 6 to 8 uA step it would take about twice the tail current to bring the
   latter under 50 ns.

Bench loading the bias pin
   The comparator bench first fed the bias pin from a Norton source with a 10 Mohm shunt, which
   drew 120 nA through the en-low clamp and read as idle current. The DAC's comparator bias is a
   cascoded drain, so the bench now uses a current source with 50 fF. This was a bench error and
   the circuit did not change.

Layout
------

Notch at the corner dummies
   In the first MIM array the two TopMetal1 stubs that tie each corner dummy to the vss ring left a
   1.05 um notch against the ring, which the kit's deck reports as TM1.b (8 errors). The corner is
   now filled in TopMetal1.

Bent resistors drawn thirteen times short
   The first drawing took the rppd's l as its whole length and drew R_LP as a straight 58.7 um bar.
   LVS read the schematic's R_LP as 789 um (l is one leg of a device with b bends), and the bias
   resistor as 2473 um against 205 um. They were then drawn as straight segments of about 62 um in
   series, R_LP's two sides alternating segment by segment, with the drawn length between the model's
   effective length and the LVS deck's. On the extraction the operating point then often began with
   "singular matrix" at a node between two segments of R_LP or of the bias resistor, and the ac bench
   stopped at typical and fast_hot and in 3 of 8 mismatch samples at typical. A lone chain of three
   segments did not show it, so the cause was not found. Each resistor is now the kit's bent PCell
   with the schematic's w, l and b, which leaves no node inside it, and R_LP's two sides stand next
   to each other instead of interleaved. The ac bench then measured at typical and in all 8 samples.

Substrate ties out of reach at the row ends
   The rows spaced their ties by the devices alone and left the end dummies out of the count. In the
   short nMOS rows, whose devices and dummies are up to 30 um long, a device and a dummy at a row's
   end then stood between ties up to 68.3 um apart, and five strips of N+ active lay up to 28.6 um from
   the nearest substrate tie, against the 20 um of the kit's latch-up rule LU.b. The kit's deck
   passed them, because it flags only an N+ shape that no tie reaches at all. The dummies now count
   like devices, which adds seven substrate ties and one well tie, and every part of the N+ active
   lies within 17.5 um of a substrate tie. tests/test_layout.py measures every part.

Long tracks to a spine field
   The first wiring put every Metal4 spine in a field at the left edge, so each net's Metal3 tracks
   ran up to 300 um from its devices to its spine. The dominant nodes of the cascoded followers took
   220 to 330 fF of wiring against their 125 fF capacitor, and the low-pass lag of the ac bench at
   typical moved from -175 ns (schematic) to +77 ns (extraction). Each spine now stands on the free
   column nearest the middle of its net's terminals, which cut those nodes to 106 to 212 fF and the
   lag to -130 ns.

Second operating point with the CMFB's follower saturated (open)
   On the extraction, two of eight mismatch samples of the ac bench at typical gave a response
   peaking near 540 kHz at most codes. Their DC operating point had every integrator node at 0.70 V
   and R_LP at 1.19 V. The CMFB's source follower had run out of shunt current (its drain at vdd, its
   tune device off, its source at 0.55 V), so the CMFB could not pull the nodes down against the
   charge mirrors, which the high nodes drive hard. A supply-ramp transient of the same sample comes
   up in the normal state, so the circuit has two states and the DC solution took the wrong one. In
   a scratch copy of that sample's extraction, four shunt units in the CMFB's follower in place of
   one removed the second state: the DC solution went to the normal state even from a node set at
   the latched values.
   Four units broke the slow_cold operating point instead. With four (of 4/4, or of 2/2) and with
   three, the operating point at 1.08 V failed from its default start and ngspice fell back to a
   transient one, which came up with the whole core off (V_ref 34 mV). The ac bench at slow_cold on
   the schematic then read f0 = 0.29 kHz. A DC sweep of the supply from 1.2 V down shows the normal
   state still there at 1.08 V, so only the start is lost. ``fvf_cas`` now takes a number of shunt
   units, and the CMFB's follower has two. In the same scratch copy of the latching sample two units
   also remove the second state. On the extraction (worktree before commit) a node set at the
   latched values now lands in the normal state at every corner and on all eight typical samples,
   and the ac bench at typical reads every sample normally (f0 at code 32 between 47.2 and 53.0 kHz,
   where sample 5 read 508.9 kHz before). The second unit was later taken out again, because it
   cost the calibration at slow_cold and IMD at fast_hot (see the IMD note under Filter core), so
   this second state is open. With one unit, the resistors drawn as bent PCells and the follower and
   ORA changes of commit d6637da still in, the ac bench at typical on the extraction measured all eight
   of its samples (Q 0.920 to 1.051).
   The stability bench at typical on the extraction reads the CMFB's follower at 56.1 degrees at
   least (56.2 before), and the common-mode reading on x2 at +2 and -2 uA at 34.8 and 34.1 degrees
   (37.0 and 36.4 before), which stays open with that reading.
   The headroom bench at slow_cold on the extraction reads a least margin of -145.1 mV with 54
   stacks negative, against -136.0 mV and 49 before (the run before was stopped at 498 of 500
   values). The CMFB follower's feed gains 37 and 40 mV at code 0, but at code 63 the band-pass
   output mirror falls from +182 to -39 mV and its cascode from -59 to -109 mV. That loss is not
   traced yet (open).
