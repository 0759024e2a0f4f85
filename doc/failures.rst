Design failures
===============

Each note is a failure met in simulation while building the circuit, with its cause and the fix.
The runs are ngspice runs of the schematic through ``signoff sim`` or scratch decks.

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

Comparator
----------

Slow first cut
   The first comparator took 231 ns (rising) and 307 ns (falling) for a 10 mV step, because a
   large second-stage input device and a long mirror loaded the first-stage output. A density
   mismatch between the second-stage device and the mirror also split the rising and falling ramp
   delays by up to 60 ns. The second stage is now a short device sized for balance (W = 1.3 um,
   chosen by a sweep), the tail and second stage run at 4 uA, and the input pair is 6 um2 per
   device.

Bench loading the bias pin
   The comparator bench first fed the bias pin from a Norton source with a 10 Mohm shunt, which
   drew 120 nA through the en-low clamp and read as idle current. The DAC's comparator bias is a
   cascoded drain, so the bench now uses a current source with 50 fF. This was a bench error and
   the circuit did not change.
