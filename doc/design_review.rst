Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed a second time once the first cut was
being built. Each row below is a fault that was shown with a concrete case, what we did about it, and
the test or run that now covers it. "Open" means the covering run exists but does not pass yet, and
the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trial half unit had the wrong sign. Trials at code + 1/2 made the search return the
       largest code below the ideal one, so an ideal code of 25.45 at slow_cold ended at 24
       (f0 about 3% low).
     - high
     - The DAC's half unit is on in the held code and off while ``trial`` is high, so the search
       rounds to nearest.
     - ``tests/test_logic.py`` (ideal code 25.45 ends at 25, and both sides of every bit
       boundary); calibrate at every corner.
   * - R2
     - The DAC range sat exactly on the locked limits (80.00 nA and 320.03 nA), and a plain diode
       at ``ibias`` loses 40 nA into the bench's 10 Mohm.
     - high
     - I_tun = 72 nA + 4.35 nA x (code + h), held range 74 to 348 nA, and ``ibias`` is received at
       a held low-impedance node.
     - dac bench at every corner (tuning_range_low, tuning_range_high).
   * - R3
     - With every integrator-1 term charging, the common mode settled at 506 and 376 nA instead of
       200 nA, so noise gain rose and the comparator decided at the wrong common mode.
     - high
     - The -x1 term is a constant I_tun sink on each x1 node and the CMFB sink has weight 2 on both
       integrators, so every branch rests at I_ref.
     - startup bench prints every branch's rest current; noise bench; comparator benches at 40 mV.
       At typical the x1 branches rest at 221 and 222 nA, but x2 and the splitter show 174/227 and
       167/223 nA, because the bench's 10 Mohm source draws about 56 nA from the input node at
       0.56 V and the low-pass carries that DC.
   * - R4
     - A GD self-damping cell would carry I_tun I_in/I_node, up to 32.6 uA at code 63, far out of
       weak inversion.
     - high
     - The self term is a plain sink (R3). The remaining GD cells' output devices and mirrors are
       sized for IC <= 0.3 at their own largest current.
     - imd bench at every corner; headroom bench with full-scale tones.
   * - R5
     - Headroom and stability at DC inputs never move integrator 1 or the band-pass expander, and
       never reach the low-pass peak.
     - medium
     - Headroom is taken over settled 2 uA peak tones at 42 and 30 kHz; the splitter loop at
       I_in = 0 and +-2 uA.
     - headroom and stability benches at every corner. Open: the splitter loops lose their margin at
       +-2 uA since the compensation was cut for speed (S3), and the follower bias sinks sit below
       4 Ut.
   * - R6
     - Only the comparator's offset was budgeted, yet every DC error at the low-pass output widens
       the dead band and pulls f0 low.
     - high
     - Devices whose mismatch reaches the low-pass output have at least 160 um2, the tone is
       +-1.5 uA with matched sources, R_LP = 200 kohm. The model carries each seed's offset.
     - lp_offset (the model bench's 16 typical seeds) and comparator_offset. Open: the CMFB and
       self sink mirrors have grown from 4 to 16 um2 a unit, but the 160 um2 rule is not met
       everywhere and lp_offset still misses; the offset trim now takes the seed's offset out, and
       the model bench judges f0 after calibration over 16 seeds a corner (f0_calibrated_mismatch).
   * - R7
     - Gating the comparator's bias after done left its inverter input floating, which in silicon
       drifts to mid-supply and draws tens of microamps.
     - medium
     - The comparator takes ``en``; when it is low the bias gates go to the rails and the inverter
       input is clamped.
     - comparator bench prints the supply current with en low over a 1 ms transient
       (comparator_idle_current row); calibrate's power after done.
   * - R8
     - A comparator that just meets 100 ns at a 5 mV step lags the 87 mV/us calibration ramp by
       107 to 152 ns, +1.4 to +2.0% of f0.
     - medium
     - The ramp delay is budgeted at 50 ns and checked on its own.
     - comparator bench, comparator_ramp_delay row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The GD offset budget used rest currents. With the tone on, the branches average about
       0.58 uA, so the offset sigma is nearer 40 nA and the dead band alone can take 3.6% of f0.
     - high
     - The model bench takes each seed's offset from a transistor tone run at a held code, and the
       offset trim in tune_sar removes it during the search.
     - model bench (offset_na, f0_calibrated_mismatch); tune_sar's testbench (trim cases).
   * - S2
     - A sensor signal present during calibration adds to the test tone at ``iin``. A 0.5 uA signal
       in quadrature moves the low-pass zero crossing by 17 degrees, and done still rises.
     - high
     - An input switch in the top cell parks the sensor on vss while ``cal_en`` is high, so the
       tone alone reaches the splitter.
     - calibrate bench, which runs with a 0.5 uA, 42 kHz sensor signal applied from the start.
   * - S3
     - The mirror poles on the tone's path delay the low-pass output by far more than the 30 ns
       budget, which pushes f0 high.
     - high
     - Held. The first whole circuit lagged 2.2 us and calibrated 24% high. The splitter and mirrors
       were made faster, and one eighth of the band-pass state is added to the comparator input,
       a fixed phase lead of 7.1 degrees that takes back the rest.
     - ac bench, lowpass_lag row (AC into the core's input node behind the open switch);
       calibrate at every corner.
   * - S4
     - The IMD definition counted 10 to 100 kHz only and dropped the 4 kHz difference product,
       which is the beat the envelope detector recovers.
     - medium
     - IMD counts every product of orders 2 to 5 from 4 kHz upwards.
     - ``tests/test_measure.py`` (a 4 kHz product that a 10 to 100 kHz band would miss); imd
       bench.

Review of the first whole circuit
---------------------------------

The first circuit that ran whole was read as a designer reads it: its netlists, and the waveforms and
AC responses of a CI run. Each row names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Finding
     - Severity
     - Repair
     - Covered by
   * - V1
     - The calibration did not calibrate. Under the tone the splitter loop oscillated near 1.2 MHz
       through every - state, the compressors rectified that into a comparator-input mean 200 to
       450 mV below zero, every trial after the MSB tied 4 to 4 and was cleared, and the search
       returned its start code 32. ngspice's default trtol of 7 hid the oscillation in the held-code
       benches.
     - high
     - Splitter loop in the book's K-compensated ORA form at 60 degrees or more at every level and
       corner; tone edges without steering spikes; every transient that must show stability runs at
       trtol = 1.
     - calibrate at every corner: decision_offset and detection_lag rows from cmp's own edges, and
       each bit's votes in its log; stability; lp_offset; one crossed-corner calibrate. Open: the
       detection lag at typical and slow_cold (97.9 and 176.5 ns with the tone edge lead, CI of
       3b5c5ac), the integrators' follower holds
       at +-2 uA and the stability bench's CMFB figure at the tone's extremes.
   * - V2
     - No band-pass at fast_hot: V_ref fell to 0.215 V and the 40/1 nMOS mirrors sat in triode.
     - high
     - V_ref generator with a defined start-up; non-log mirrors narrow and long.
     - ac, headroom and startup at fast_hot; crossed corner ff, 85 C, 1.08 V.
   * - V3
     - Q = 0.75 at slow_cold: every GD term carried 0.76 of I_tun while the self sink was a plain
       I_tun copy.
     - high
     - Self sink copied from a replica GD term.
     - ac at every corner; quality_factor_mismatch (8 samples at typical).
   * - V4
     - Lossy, skewed integrators: the band-pass passed 0.014 at 100 Hz and lagged 8 degrees at its
       -3 dB f0.
     - medium
     - Compared devices at equal V_DS; the model carries the low-pass integrator's loss and an
       excess phase that tracks w0, fitted at two codes.
     - ac; model_agreement at every corner.
   * - V5
     - The headroom bench left out the comparator's input stage and took 4 Ut as saturation for
       devices in moderate inversion.
     - medium
     - The row covers the comparator input stage at the tone's largest common mode and each device's
       own V_DSsat.
     - headroom at every corner.
   * - V6
     - The headroom deck was 968 lines of repeated statements, and startup read device currents that
       an extraction renames.
     - low
     - A loop over a list of stacks; node voltages and bench-source currents only. The core's inner
       nets are named as in its extraction (x1/n becomes x1_n).
     - headroom and startup at every corner, on the extracted core.
   * - V7
     - The bench's 10 Mohm source at the input's rest level puts about 56 nA of DC into the filter
       once the switch closes.
     - low
     - The interface table gives the input's rest level and what a sensor's DC does.
     - README interface table.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Finding
     - Severity
     - Repair
     - Covered by
   * - W1
     - The AC lag row sees neither the tone's edges nor the splitter at +-1.5 uA, so the lag that
       decides f0 was never measured under the tone.
     - high
     - The detection lag is measured from cmp's edges in the calibrate run, against an AC prediction
       at the same code and trial state, within 0 to +80 ns.
     - calibrate, detection_lag row; ``tests/test_decision.py`` checks the prediction against a
       time-domain run of the tone through second-order filters.
   * - W2
     - The f0 budget did not close under mismatch without a trim: -4.25% at Q = 1 and -5.4% at
       Q = 0.85.
     - high
     - An offset trim into the R_LP pair, stepped in the periods whose two samples agree.
     - tune_sar's testbench (trim cases at zero, inside and outside the dead band, at and beyond both
       ends of the range); calibrate at every corner with the trim; model bench
       (f0_calibrated_mismatch, 16 seeds a corner).
   * - W3
     - A period mean of the comparator input is not the offset that the decisions see.
     - medium
     - The decision offset is measured from cmp's edges during the last trial's vote periods.
     - calibrate, decision_offset row; ``tests/test_decision.py``.
   * - W4
     - With the 1/8 tap the comparator decides at a 66 mV common mode, while its benches ran at 40 mV.
     - low
     - The comparator benches run at the decision common mode, which the band-pass tap has since
       moved to about 125 mV with the 5/32 tap (the median of the crossings in a typical calibrate
       run on the extracted core).
     - comparator and comparator_offset benches.
   * - W5
     - A 35-minute CI budget eased the specification's 30-minute aim.
     - low
     - CI aims at 30 minutes of wall time on 8 cores within 180 CPU-minutes.
     - README's CI record.

Review of the documents and the crossed corners
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The datasheet gave f0's spread before calibration as +-15%, left out the IMD reference, the
       ibias source capacitance and that f0 moves after calibration.
     - medium
     - Each statement corrected in the datasheet and README.
     - doc/datasheet.rst, README.
   * - Z2
     - At ss, 85 C, 1.08 V the calibration ended at code 57, 10.3% high, and IMD read 1.80%: the
       low-pass and feedback holds' feeds left saturation at the tone's peaks.
     - high
     - A 0.5/20 level shift in those holds.
     - make crossed, calibrate and imd at slow_hot_low.
   * - Z3
     - At ff, -40 C, 1.32 V (code 8) IMD read 1.12%, set by the feedback terms' charge-mirror lag at
       a low I_tun.
     - high
     - 0.4 pF from each feedback term's gate to its output.
     - make crossed, imd at fast_cold_high.
   * - Z4
     - The 0.5/20 level shift took the low-pass holds to 39.1 to 42.7 degrees at slow_cold at +-2 uA.
     - high
     - A lead zero in each low-pass hold: 0.2 pF behind 400 kohm.
     - stability, lowpass_hold_stability row.
   * - Z5
     - The documents said a transistor calibration with mismatch ended outside 4%; the AC that took
       its f0 placed the kit buffers first, so it ran on another mismatch sample.
     - low
     - Claim withdrawn.
     - f0_calibrated_mismatch (model, 16 seeds a corner).
