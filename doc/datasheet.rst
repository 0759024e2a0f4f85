aarlogtune datasheet
====================

aarlogtune is a second-order band-pass filter for the ultrasonic channel of a machine-condition
monitor, on IHP SG13G2. It centres at 42 kHz with a Q of 1 and takes a current input of up to 2 uA
peak from the sensor. Inside, every signal is a pair of positive branch currents whose logarithm is
held on gate voltages (a class-AB log-domain filter), so the centre frequency follows the tuning
current, f0 = I_tun / (2 pi n Ut C). Because n, Ut and the MIM capacitance move f0 by tens of
percent over process, supply and temperature (f0 at code 32 is given below), a start-up calibration
sets I_tun with a 6-bit current DAC. It holds f0 within 4% of 42 kHz at the supply and temperature at
which it ran, at every corner. The code and the trim are then held, with no tracking, so f0 moves
with the temperature and the supply from there on, and a reset runs the calibration again.

The IP contains the analog top (cells/aarlogtune.spice with the filter core, the tuning DAC, the
comparator and the input switch) and the calibration logic tune_sar (rtl/tune_sar.sv), which the
integrator places in the digital part of the chip.

Function
--------

The band-pass output ``ibp`` is a current of gain near 1 at f0 (-0.3 to +3.2 dB over the corners)
into a load held near vdd/2. The
low-pass output is used only by the calibration. It drives a matched pair of 200 kohm resistors
(R_LP), whose voltage difference goes to the comparator.

After reset release, ``tune_sar`` divides the 252 kHz clock by six into a three-level test tone
(0, +, +, 0, -, -, one clock a state, 23.8 us a period), which the DAC steers into the core's input
as +-1.5 uA while the sensor is parked on vss. The low-pass output lags the tone by 90 degrees at
f0 whatever the Q, so with f0 at 42 kHz the comparator input crosses zero at the start of the
second + state and of the second - state, where ``tune_sar`` samples ``cmp``. A low sample at the +
edge or a high one at the - edge is a vote for "f0 too low". Each bit, MSB first, is tried for five
tone periods: the first settles, the next four give eight votes, and the bit is kept on five or
more. While ``trial`` is high the DAC leaves out its half unit, so the search rounds to the nearest
code.

A DC error at the comparator input moves both sampling instants' signs the same way. Where it is
larger than what the phase error leaves at the sampling edges, both samples of a period agree and
one vote goes each way; if every period of a trial does so, the votes tie and the bit is cleared,
which pulls f0 low. ``tune_sar`` uses exactly those
periods to trim the error: both samples high step a signed trim current into the R_LP pair down,
both low step it up. The trim has 63 units of about 4.4 nA on either side (270 to 282 nA full scale
over the corners) and saturates at either end. Its step is 32 units at first, held to 16 and 8 units
in the last two trials, where an offset that first shows is small, and it halves at each reversal.
Settle periods never step the trim, because their samples still carry the transient of the code
change. An offset that shows only in the last trial can be left partly untrimmed, and the bit then
ties and is cleared (see Logic below).

After the sixth bit the tone and ``cal_en`` fall, the code and the trim are held, the sensor is
connected and ``done`` rises. The code and the trim stay as they are until the next reset, with no
tracking. f0 is therefore within 4% of 42 kHz at the supply and temperature of the calibration, and
moves with both afterwards. A reset calibrates again.

Pins
----

Analog top (``aarlogtune``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Description
   * - iin
     - in
     - Sensor current, full-scale 2 uA peak, from a source of 10 Mohm or more and at most 2 pF.
       Parked on vss through the input switch while ``cal_en`` is high.
   * - ibp
     - out
     - Band-pass output current into a load held near vdd/2 (50 kohm and 1 pF in every bench)
   * - ibias
     - in
     - 1 uA reference current, from a source of 10 Mohm or more and at most 2 pF
   * - code0..code5
     - in
     - Tuning code from ``tune_sar``
   * - trial
     - in
     - High while a bit is on trial; leaves out the DAC's half unit
   * - tone_p, tone_n
     - in
     - Test tone states from ``tune_sar``
   * - cal_en
     - in
     - Enables the tone sources and the comparator and parks the sensor
   * - trim0..trim5, trim6
     - in
     - Offset trim from ``tune_sar``: magnitude in units of 4.44 nA, and the side (low: into the
       + side of R_LP, high: into the - side)
   * - cmp
     - out
     - Comparator decision, low while ``cal_en`` is low
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Calibration logic (``tune_sar``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 252 kHz clock
   * - rst_n
     - in
     - Asynchronous reset, active low; restarts the search with the tone and the trim cleared
   * - cmp
     - in
     - Comparator decision, synchronised inside
   * - code[5:0], trial, tone_p, tone_n, cal_en, trim[6:0]
     - out
     - To the analog top
   * - done
     - out
     - High once the code and the trim are held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 1.08 to 1.32 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Reference ibias
     - 1 uA, from 10 Mohm or more and at most 2 pF
     - 2 to 3% is lost into a 10 Mohm source, which the DAC's unit makes up. Every bench drives ibias
       from 10 Mohm and 2 pF; a larger source capacitance has not been shown to settle
   * - Clock
     - 252 kHz
     - only during calibration; the tone is clock / 6
   * - Input
     - 2 uA peak full-scale
     -

The benches run three locked corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C,
passives at their worst case) and fast_hot (ff, 1.32 V, 85 C, passives at their best case).

Calibration timing
------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time
   * - One bit
     - 5 tone periods, 30 clocks, 119 us
   * - Reset release to ``done``
     - 182 clocks, 722 us; 718.3 us from the release edge in the calibrate bench at every corner

Characteristics
---------------

Every figure below comes from the sign-off run that ``.ci/run`` made on a clean clone of commit
00b75e4 (``signoff run signoff/aarlogtune.toml``; the run ended with exit 0). The filter core is simulated as extracted from its
layout (capacitance only); the DAC, the comparator and the input switch are schematics with junction
areas and estimated wire loads, so rows of those blocks alone are schematic figures. The model rows
come from the Verilog-A model fitted at each corner and seed, with the f0 that the row judges taken
again on transistors (the extracted core) at the model's code. Rows that the design does not meet yet
are marked open; signoff/pending gives the reason for each.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 19

   * - Characteristic
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - View
   * - f0 after calibration (kHz)
     - 40.32 to 43.68
     - 42.70 (code 26)
     - 41.79 (code 27)
     - 42.25 (code 22)
     - whole circuit, core extracted
   * - done after reset release (us)
     - at most 800
     - 718.3
     - 718.3
     - 718.3
     - whole circuit, core extracted
   * - Q
     - 0.85 to 1.15
     - 1.012
     - 0.970
     - 1.070
     - extracted
   * - band-pass gain at f0 (dB)
     - none
     - +1.7
     - -0.3
     - +3.2
     - extracted
   * - two-tone IMD (%)
     - at most 1
     - 0.78
     - 0.85
     - 0.76
     - extracted
   * - output noise, 10 to 100 kHz (nA rms)
     - none
     - 0.97
     - 0.75
     - 1.35
     - extracted, .noise
   * - dynamic range (dB)
     - at least 58
     - 63.2
     - 65.5
     - 60.4
     - extracted, .noise
   * - start-up settling (us)
     - at most 100
     - 45.1
     - 51.6
     - 40.1
     - extracted
   * - headroom, least margin (mV)
     - at least 0
     - -180.7 (open)
     - -132.5 (open)
     - -295.2 (open)
     - extracted
   * - loop phase margin, least (deg)
     - at least 45
     - 33.9 (open)
     - 38.9 (open)
     - 33.0 (open)
     - extracted
   * - low-pass holds' phase margin at +-2 uA, least (deg)
     - at least 45 (project row)
     - 33.9 (open)
     - 47.1
     - 33.0 (open)
     - extracted
   * - decision offset after the trim (% of amplitude)
     - -2 to 2
     - 0.94
     - -1.46
     - -0.23
     - whole circuit, core extracted
   * - detection lag (ns)
     - 0 to 80
     - 70.2
     - 44.3
     - 45.3
     - whole circuit, core extracted
   * - I_tun at code 0 / 63 (nA)
     - at most 80 / at least 320
     - 72.7 / 345.4
     - 72.0 / 341.8
     - 75.4 / 357.0
     - schematic
   * - trim full scale, either side (nA)
     - none
     - 272.8
     - 270.2
     - 282.1
     - schematic
   * - comparator delay, 10 mV step, rising / falling (ns)
     - at most 100
     - 30.6 / 40.4
     - 31.7 / 37.4
     - 32.0 / 44.2
     - schematic
   * - comparator offset, sigma of 30 samples (mV)
     - at most 2
     - 1.55
     -
     -
     - schematic
   * - comparator supply with en low (nA)
     - at most 80
     - 1.0
     - 0.04
     - 38.0
     - schematic
   * - power after done, 1.2 V, 27 C (uW)
     - at most 60
     - 41.6
     -
     -
     - whole circuit, core extracted
   * - model against transistors, f0 at the model's code (%)
     - at most 2
     - 0.42
     - 0.33
     - 0.45
     - model and extracted

Noise is the band-pass output's .noise integrated from 10 to 100 kHz at rest, at the code nearest
42 kHz, against the full-scale of 1.414 uA rms. ngspice has no periodic noise analysis, so this is the
noise of the filter with the code held, not of the calibration.

Two-tone IMD counts every product of orders 2 to 5 from 4 kHz up, with tones of 0.5 uA peak at 40 and
44 kHz at the band-pass input, as the rms of the products over the rms of the two output tones
together, without mismatch. Against one tone, as RF practice often takes it, the same run reads
sqrt(2) times higher. Mismatch breaks the cancellation of even-order products between the two class-AB
halves, so a part with mismatch can read higher than these figures.

The band-pass gain at f0 is not a row. It moves with Q over the corners (+1.7, -0.3 and +3.2 dB at
typical, slow_cold and fast_hot in the ac bench's final AC), so the envelope detector that follows
sees about +-2 dB over the corners.

Centre frequency before and after calibration
---------------------------------------------

Before calibration f0 spreads widely, because it follows n, Ut and the MIM capacitance. At the
search's first code (32) the transistors give:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Corner
     - f0 at code 32 (kHz)
     - Run
   * - typical (tt, 1.2 V, 27 C)
     - 48.3
     - ac bench, CI of 00b75e4
   * - slow_cold (ss, 1.08 V, -40 C, passives wcs)
     - 46.2
     - ac bench, CI of 00b75e4
   * - fast_hot (ff, 1.32 V, 85 C, passives bcs)
     - 52.4
     - ac bench, CI of 00b75e4
   * - ff, 85 C, 1.08 V, passives bcs
     - 44.4
     - ac bench at the crossed corners, 7cb89a9
   * - tt, 1.2 V, 27 C, passives bcs
     - 54.5
     - ac bench at the crossed corners, 7cb89a9
   * - tt, 1.2 V, 27 C, passives wcs
     - 43.9
     - ac bench at the crossed corners, 7cb89a9
   * - ss, 1.08 V, -40 C, passives bcs
     - 57.6
     - ac bench at the crossed corners, 7cb89a9
   * - ff, 1.32 V, 85 C, passives wcs
     - 42.8
     - ac bench at the crossed corners, 7cb89a9

The crossed-corner figures were taken with ``signoff sim corners/crossed.toml ac --samples 0`` on the
extracted core at commit 7cb89a9, before the offset trim was added. The core has changed since (the
trim's units lower I_tun by about 0.13% at typical; the changes of 3f5c999 and d260291 move f0 at a
held code by under 1% at the locked corners), and these crossings were not run again at code 32.

After calibration the error is what the search leaves: half a code step (about 1.2% of f0), the
detection lag (0.013% of f0 per ns at Q = 1) and the offset left after the trim.

On transistors (the calibrate bench, whole circuit with the core extracted, CI of 00b75e4) the search
ends at 42.70, 41.79 and 42.25 kHz at typical, slow_cold and fast_hot (+1.7%, -0.5% and +0.6%). At
typical it ends one code above the code nearest 42 kHz (25, 41.74 kHz).

With mismatch, the model calibrates each of 16 seeds a corner and the transistors are run again at the
code it chose. In the CI of 00b75e4 all 48 seeds gave f0 inside the 4% row: typical 42.02 to
43.22 kHz, slow_cold 41.17 to 42.67 kHz, fast_hot 41.85 to 42.99 kHz (16 seeds each). These seeds were
calibrated by the model, and their f0 was taken on the transistors at the model's code.

.. image:: plots/f0_mismatch.png

The histogram shows the model's 16 mismatch seeds at each corner, each checked on transistors at the
code that the model's calibration chose.

.. image:: plots/tuning.png

f0 against code at each corner, from the transistor AC runs of the ac bench's code search.

.. image:: plots/bandpass_corners.png

The band-pass response at the code nearest 42 kHz at each corner.

.. image:: plots/calibration.png

The calibration at typical: the code and the trim, the comparator input, and the last trial's two
final tone periods with cmp and the clock that samples it.

Model
-----

model/filter.va is the filter as two integrators in equations, with w0 proportional to the DAC's
units (f_lsb times the code plus the half unit and an offset of the DAC's base current), the damping
that gives the measured Q, the low-pass integrator's loss, an excess phase that tracks w0 (a zero and
a pole at fixed multiples of w0), the 5/32 band-pass tap into the R_LP pair, the trim current, a DC
offset and a lag at the comparator input, and the comparator as a high-gain stage with its delay as a
pole. The model bench fits it at each corner and seed from transistor AC runs at codes 16 and 36,
takes the offset and the lag under the tone from a short transistor tone run (settled over two tone
periods first), runs the calibration on the model with tune_sar in d_cosim, and checks f0 on
transistors at the model's code. Each seed's fit and final AC sessions start their operating points
from that of the same circuit at its corner without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model bench, unsampled, CI of 00b75e4
     - typical
     - slow_cold
     - fast_hot
   * - fit: f0 at codes 16 and 36 from transistor AC; model's code
     - 26
     - 27
     - 22
   * - model's f0 at its code (kHz)
     - 42.53
     - 41.66
     - 42.07
   * - transistors' f0 at that code (kHz)
     - 42.71
     - 41.79
     - 42.25
   * - f0 error, model against transistors (%)
     - 0.42
     - 0.33
     - 0.45
   * - untrimmed offset under the tone (nA)
     - 30.3
     - 24.1
     - 21.8
   * - model's lag under the tone (ns)
     - -68.1
     - -132.7
     - -116.7
   * - calibrate bench's detection lag (ns)
     - 70.2
     - 44.3
     - 45.3

The model's codes equal the transistor calibrate's codes at all three corners. ``make model-records``
writes the model's long records (f0 error against the code's ideal over the whole code range, and IMD
against level) to doc/model_records.rst; they are not part of CI. In the records made at commit
db36d06 the calibrated f0 stays within 2.52%, 1.30% and 1.98% of 42 kHz over the whole code range at
typical, slow_cold and fast_hot (model only, without mismatch).

The model's lag under the tone and the calibrate bench's detection lag are not defined alike. The
model's lag is measured against the model's own crossing, which is fitted with the comparator off
(``cal_en`` low), and so absorbs the tone edge lead of the analog top and the phase by which the
calibration state leads the fitted state (about 3 degrees at slow_cold). The detection lag is cmp's
edges against the transistors' own AC prediction in the calibration state.

Power and area
--------------

The whole circuit draws 41.6 uW at 1.2 V and 27 C once done is asserted (the calibrate bench's
window from 20 to 70 us after done); the same window reads 34.0 uW at slow_cold and 49.6 uW at
fast_hot, which no row judges. The drawn filter core measures 544018 um2 (0.54 mm2, signoff's
filter_core.area_um2 in the CI of 00b75e4), of which the 8 x 8 MIM array takes about 0.073 mm2; the
DAC, the comparator and the input switch are not drawn yet.

.. image:: plots/filter_core_layout.png

Logic
-----

tune_sar goes through the kit's stock OpenROAD flow (``flow/run.sh``) with the slow and fast Liberty
and a 5% derate, and each corner is timed again alone with OpenSTA.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Logic row, CI of 00b75e4
     - Limit
     - Figure
   * - testbench cases that fail (of 325)
     - 0
     - 1, trim_fine_45_plus (open)
   * - outputs unknown after reset (Icarus)
     - 0
     - 0
   * - router violations
     - 0
     - 0
   * - setup / hold slack, slow Liberty (ns)
     - at least 0
     - 396.33 / 0.372
   * - setup / hold slack, fast Liberty (ns)
     - at least 0
     - 396.62 / 0.128

The setup slack is set by the bound on the asynchronous inputs (a tenth of the 3968 ns clock), not by
a register-to-register path. The failing case is an offset of 45 nA that shows only in the last trial,
whose four vote periods are too few for the trim to settle within the few nanoamperes that the
trial's residual leaves; the bit then ties and the code ends one step low (about -2.5% of f0).
