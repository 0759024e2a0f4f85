# aarlogtune

aarlogtune is a class-AB log-domain band-pass filter for the ultrasonic channel of a machine-condition
monitor, on IHP SG13G2 (`sg13_lv` MOS, `cap_cmim`, `rppd`). It centres at 42 kHz with a Q of 1 and
runs from a 1.08 to 1.32 V supply over -40 to 85 C. Every signal inside is a pair of positive currents
whose log is held on gate voltages, so f0 = I_tun / (2 pi n Ut C) and Q is set by device ratios alone.
Because n, Ut and the MIM capacitance move f0 by tens of percent over process, supply and
temperature, a start-up calibration sets I_tun: a successive-approximation search in SystemVerilog
steps a 6-bit current DAC while a three-level 42 kHz test tone runs through the filter, and decides
each bit on the phase of the low-pass output, which crosses zero at the tone's mid-pulse edges
exactly when f0 is 42 kHz. The calibration holds f0 within 4% of 42 kHz at the supply and temperature
at which it ran. The code and the trim are then held with no tracking, so f0 moves with the
temperature and the supply afterwards, and a reset calibrates again.

## Block diagram

```
                 input_switch                 filter_core
 iin (sensor) --o/ o--[100k]--+--> splitter --> integrator x1 --+--> expander_bp -----------------> ibp
                              |   (ORA, lead zero)  ^   |  ^     |        | 5/32 tap
                              |                     |   v  +-- self sink (replica GD side)
                              |                     +-- integrator x2 --> expander_lp --> R_LP pair
                              |              cmfb, shared by both; V_ref diode, V_b      | vlpp, vlpn
                              | itest (0,+,+,0,-,-) through a 50 ns RC    itrimp, itrimn |
                              +------------------ tune_dac ------------------------------+
                                      itun, iref ^   ^ ibias 1 uA   icmp                 v
                                                 |   +---------------------------> comparator --> cmp
                                                 |                                                  |
      code[5:0] trial tone_p tone_n cal_en trim[6:0] ---- tune_sar <-------------------------------+
                                                           ^    |
                                          clk 252 kHz, rst_n    +--> done
```

| Block | File | What it does |
|---|---|---|
| splitter | cells/splitter.spice | Class-AB input: I_inp - I_inn = I_in with I_inp I_inn = I_ref^2, iin held by an ORA with a lead zero, fast followers on the log source nodes |
| integrator | cells/integrator.spice | GD cells into 24 pF of cap_cmim per node, used twice; every follower on I_tun has its tune device cascoded from V_b, and the low-pass integrator's two holds have a lead zero (0.2 pF behind 400 kohm) |
| cmfb | cells/cmfb.spice | Cross-coupled common-mode feedback shared by both integrators, cascoded sinks |
| expander | cells/expander.spice | Band-pass output to ibp with a 5/32 tap of each branch into R_LP, low-pass output into the 200 kohm R_LP pair |
| filter_core | cells/filter_core.spice | The above, the V_ref diode and V_b, the self sink copied from a replica integrator side, and the I_tun fan-out; the splitter loops leave it as pins (orap/vinp, oran/vinn) and close in the top. Drawn by layout/filter_core.py |
| tune_dac | cells/tune_dac.spice | I_tun = 72.2 nA + 4.44 nA x (code + h) for a full 1 uA bias, of which a 10 Mohm source loses 2 to 3%; I_ref, the test tone through a 50 ns RC, the comparator bias, and the offset trim (up to 63 units of 4.44 nA into either side of R_LP) |
| comparator | cells/comparator.spice | pMOS-input pair, common-source stage and inverter, clamped off after done |
| input_switch | cells/input_switch.spice | Parks the sensor on vss while the test tone runs |
| aarlogtune | cells/aarlogtune.spice | Analog top, with kit buffers on every logic input and the tone edge lead into the core input |
| tune_sar | rtl/tune_sar.sv | Tone divider, the search and the offset trim |
| model | model/filter.va | Verilog-A model of the filter, DAC, trim and comparator, fitted per corner and seed by the model bench |

## Results

The figures below come from `signoff run signoff/aarlogtune.toml` as `.ci/run` ran it on a clean clone
of commit 00b75e4, which ended with exit 0. The filter core is simulated as extracted from its layout (capacitance only), and
tune_dac and comparator as their schematics, with junction areas and estimated wire loads; the rows of
the DAC and the comparator alone are therefore schematic figures. The model rows come from the
Verilog-A model fitted at each corner and seed, with the f0 they judge taken again on the transistors
(extracted core) at the model's code. Rows that are not met stand in `signoff/pending` with their
reasons. doc/datasheet.rst gives the same figures as an integrator reads them.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| f0 after calibration, typical alone (kHz) | 40.32 to 43.68 | 42.70 (code 26) | | | met |
| f0 after calibration (kHz) | 40.32 to 43.68 | 42.70 | 41.79 (code 27) | 42.25 (code 22) | met |
| f0 after calibration, stretch (kHz) | 41.16 to 42.84 | 42.70 | 41.79 | 42.25 | met |
| done after reset release (us) | at most 800 | 718.3 | 718.3 | 718.3 | met |
| power after done, 1.2 V, 27 C (uW) | at most 60 | 41.6 | | | met |
| Q | 0.85 to 1.15 | 1.012 | 0.970 | 1.070 | met |
| two-tone IMD, rms of the products over the rms of both output tones, without mismatch (%) | at most 1 | 0.78 | 0.85 | 0.76 | met |
| dynamic range, 10 to 100 kHz (dB) | at least 58 | 63.2 | 65.5 | 60.4 | met |
| comparator delay, 10 mV step (ns), schematic | at most 100 | 30.6 / 40.4 | 31.7 / 37.4 | 32.0 / 44.2 | met |
| comparator offset, sigma of 30 samples (mV), schematic | at most 2 | 1.55 | | | met |
| I_tun at code 0 (nA), schematic | at most 80 | 72.7 | 72.0 | 75.4 | met |
| I_tun at code 63 (nA), schematic | at least 320 | 345.4 | 341.8 | 357.0 | met |
| headroom, least margin (mV) | at least 0 | -180.7 | -132.5 | -295.2 | open |
| loop phase margin, least (deg) | at least 45 | 33.9 | 38.9 | 33.0 | open |
| low-pass holds' phase margin at +-2 uA, least (deg), project row | at least 45 | 33.9 | 47.1 | 33.0 | open |
| start-up settling (us) | at most 100 | 45.1 | 51.6 | 40.1 | met |
| model against transistors, f0 at the model's code (%) | at most 2 | 0.42 | 0.33 | 0.45 | met |
| f0 after calibration with mismatch, model, 16 seeds a corner (kHz) | 40.32 to 43.68 | 42.02 to 43.22 | 41.17 to 42.67 | 41.85 to 42.99 | met |
| logic bench failures | 0 | 1 (trim_fine_45_plus) | | | open |
| logic reset, unknown outputs | 0 | 0 | | | met |
| flow route violations | 0 | 0 | | | met |
| flow setup / hold slack, slow Liberty, 5% derate (ns) | at least 0 | 396.33 / 0.372 | | | met |
| flow setup / hold slack, fast Liberty, 5% derate (ns) | at least 0 | 396.62 / 0.128 | | | met |
| comparator ramp delay at 87 mV/us (ns), project row, schematic | at most 50 | 32.5 / 41.2 | 33.5 / 38.0 | 33.7 / 45.6 | met |
| comparator supply with en low (nA), project row, schematic | at most 80 | 1.0 | 0.04 | 38.0 | met |
| low-pass lag at f0 (ns), project row | -80 to 30 | 81.9 | 8.2 | 112.7 | open |
| decision offset after the trim (% of amplitude), project row | -2 to 2 | 0.94 | -1.46 | -0.23 | met |
| detection lag (ns), project row | 0 to 80 | 70.2 | 44.3 | 45.3 | met |
| Q over 16 mismatch seeds at the model's code, project row | 0.85 to 1.15 | 0.972 to 1.044 | | | met |
| low-pass offset under the tone, untrimmed, sigma of 16 seeds (nA), project row | at most 42 | 75.2 | | | open |
| filter_core alone, Q at I_tun 190 nA (signoff/filter_core.toml) | 0.85 to 1.15 | met at every corner | | | met |

The comparator rows give the rising and then the falling output, timed from the crossing at the
comparator's own pins. The flow's setup slack is set by the bound on the asynchronous inputs (rst_n
and cmp, a tenth of the clock period); register-to-register paths have nearly the whole 3968 ns
period. The stretch row of the dynamic range (64 dB) is missed at fast_hot (60.4 dB); the
specification does not require it.

In the calibrations of that run every bit was decided by votes except bit 2's trial at slow_cold
(code 28), where the trim walked -142.1, -71.0, 0 and -35.5 nA and the votes tied 4 to 4, which
clears the bit; at fast_hot the last trial (code 23) voted 2 of 8 while the trim stepped to -35.5 nA
and back to -17.8 nA. The searches ended at codes 26, 27 and 22 (42.70, 41.79 and 42.25 kHz) with the
trim at 0, -35.5 and -17.8 nA. doc/plots/calibration.png shows the typical run.

The ac bench of the same run puts the code nearest 42 kHz at 25, 27 and 22 at typical, slow_cold and
fast_hot, and f0 at the search's first code (32) at 48.3, 46.2 and 52.4 kHz, which is the spread
before calibration.

`make crossed` was run at every crossing of process, supply and temperature and with the passives
crossed, on the extracted core. doc/crossed_corners.rst holds its whole table at d522bf8, before the
core changes of 3f5c999 and of the low-pass holds' lead zero (d260291). On the circuit of d260291 the
calibrate and imd benches were run again at all fourteen crossings (`signoff sim corners/crossed.toml
calibrate` and `imd`, figures read from the benches' logs; the other benches were not run again there).
Every calibration ended within 4% of 42 kHz, from 41.97 kHz (tt, -40 C, 1.32 V) to 43.42 kHz (tt,
27 C, passives bcs), and IMD read 0.72 to 0.92%. The detection lag is outside its 0 to 80 ns row at ten
crossings, one of them (ss, -40 C, 1.32 V, -7.7 ns) moved out by the lead zero, and f0 misses the 2%
stretch at six. The low-pass lag misses at the hot crossings; headroom and loop stability at the
crossings come from the d522bf8 run and miss as at the locked corners. Each miss is listed in
signoff/pending.

The core is drawn. `make layout` runs layout/filter_core.py, which reads the core's schematic and
places each device as the kit's PCell in rows of like devices: the 80/2 log devices, the short nMOS,
the wide pMOS mirrors and the short pMOS, each row with a shorted dummy at each end and its substrate
or well ties between the elements, at most 28.7 um apart, or 34.9 um around one 30 um device. Every part
of the N+ active outside the wells then lies within 17.5 um of a substrate tie, and every part of the
P+ active within 14.4 um of a well tie (measured on the output of `make layout`; the kit's latch-up
rules LU.b and LU.a allow 20 um). Each device sits next to its twin on the other side of
the circuit (xbp/xmap beside xbp/xman), and successive pairs are mirrored, so that the two sides of
every integrator, splitter and expander share one centroid along the row. The resistors are the kit's
bent PCells with the schematic's own bends, and R_LP's two sides stand next to each other. Below
each row runs a channel with one Metal3 track for each of its nets, every terminal drops straight onto
its track on Metal2, and each net that leaves a row climbs a Metal4 spine placed near the middle of its
terminals. The 64 integrating MIM units form an 8 x 8 common-centroid array inside a ring of 36 dummies,
each node on its own TopMetal2 tracks, and reach their spines through Metal5 straps. The splitter
loops leave the block as pins (orap/vinp, oran/vinn) and close in the analog top, so that the
stability bench can open them on the extraction.

`signoff run signoff/filter_core.toml` checks the drawing with the kit's KLayout DRC deck (density
left out, as for any block that is not a finished tile), LVS by Magic and netgen, and the band-pass Q
of the block alone on its extraction at the three corners; it also plants a layout fault (the small
capacitors' plates taken in the wrong order), which LVS must catch. The kit's deck reports LU.b
only for an N+ shape that no substrate tie reaches at all, so a 30 um device reached at one end
passes it; tests/test_layout.py therefore draws the core and measures every part of its N+ active
against the 20 um. Every bench of
signoff/aarlogtune.toml that includes the core simulates that extraction (capacitance only), while
tune_dac and comparator stay schematics.

![Calibration at typical](doc/plots/calibration.png)

![Filter at the calibrated code](doc/plots/response.png)

Both plots are drawn by `tools/plots.py` from the raw files of the typical calibrate run above, on the extracted core.

![Layout of filter_core](doc/plots/filter_core_layout.png)

The core as `make layout` draws it, pictured by `make layout-plot` (tools/layout_png.py) with KLayout: the device rows and their channels on the left, the MIM array on the right.

## CPU time

The whole CI run on a clean clone of 00b75e4, alone on 8 cores (AMD EPYC), took 10943 s of CPU
(10817 s user, 126 s system), 182.4 CPU-minutes, and 28 minutes 26 seconds of wall time, measured
with `/usr/bin/time -v` around `.ci/run` with an empty HOME; the spec group of
signoff/aarlogtune.toml took 1423 s of that wall time and its planted faults 221 s. That is 2.4
CPU-minutes over the 180 CPU-minute limit, which stands open in signoff/pending. The CI of ecfcca4,
with the same circuit and benches, took 171.0 CPU-minutes (10139 s user, 119 s system) and 26 minutes
31 seconds on the same machine, so two runs of the same work differ by 11.4 CPU-minutes. In the CI
of 00b75e4, by the runs' own timers, the model bench took 88.6 CPU-minutes (51 runs, about 104 s a
run), 62.8 of them in its tone runs and 6.5 in the operating point without mismatch that each run
takes first. The same
benches, before the substrate ties and that operating point, took 130.2 CPU-minutes and 19 minutes
55 seconds in the CI of 9abd040 on an Intel Xeon at 2.60 GHz, so the figure moves with the machine by
more than the limit's margin. A 2-core machine as fast as this one would need at least 91 minutes
(the larger CPU time over two cores), inside CI's two hours.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the EDA tools
and the IHP kit under `PDK_ROOT`). Each first runs `tools/setup.sh`, which installs the Debian and
PyPI packages the project uses and stops with a clear message when a tool that only the machine
image provides is missing.

| Command | What it does |
|---|---|
| `make calibrate` | Builds the RTL and runs the start-up calibration of the whole circuit on transistors at the typical corner (tt, 1.2 V, 27 C), printing the calibrated f0, the code, the done time and the power after done |
| `make test` | What CI runs: the Python and logic tests, then `signoff run` whole on every configuration in `signoff/`, then the list of open items |

`make model-records` runs the model bench at the three corners and writes doc/model_records.rst: the
model's calibrated f0 over the whole code range and IMD against level, records too long for CI on
transistors. `make flow` runs tune_sar through the stock OpenROAD flow alone, and `make plots` redraws
the calibration plots from a typical calibrate run.

`make crossed` runs, outside CI, the blocks' benches, IMD and a calibration at each corner of
corners/crossed.toml: every crossing of process, supply and temperature that the locked corners
leave out (each process with its own corner's passives), and the passives at their extremes against
the other transistors. It writes doc/crossed_corners.rst.

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice 45
with XSPICE and its Icarus co-simulation library, Icarus Verilog, Verilator, OpenVAF, the OpenROAD
flow scripts with OpenSTA, and the IHP SG13G2 kit.
`signoff run` judges every row of the specification from the project's own benches. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which CI prints, with the reason for each item.

## How the calibration works

After reset the search holds the comparator and the tone off. Once reset is released, `tune_sar`
divides the 252 kHz clock by six into the tone 0, +, +, 0, -, - (23.81 us a period), which the DAC
steers into the core's input as +-1.5 uA. The tone has no third harmonic, and its fundamental is
1.65 uA. The low-pass output lags the input by 90 degrees at f0 for any Q, so with f0 at 42 kHz it
rises through zero at the start of the second + state and falls through zero at the start of the
second - state. The comparator is sampled at those two edges. A low sample at the + edge or a high
one at the - edge is a vote for "f0 too low", so a comparator offset adds one vote each way and
cancels.

Each bit, MSB first, is set on trial for five tone periods. The first period settles and the other
four give eight votes, and the bit is kept on five or more. While `trial` is high the DAC leaves out
its half unit, so the search rounds to the nearest code. After six bits the tone and `cal_en` fall,
the code is held and `done` rises, 182 clocks (722 us) after reset release. The code and the trim then stay
as they are until the next reset. Nothing tracks the temperature or the supply, so f0 lies within 4%
of 42 kHz at the conditions under which the search ran and moves with both afterwards. A system whose
temperature or supply moves far after start-up resets the block to calibrate again.

The comparator input is not the bare low-pass output. The splitter, the mirrors, R_LP, the tone's
edges and the comparator delay the detected zero crossing, and the search reads any delay as a low f0
(0.013% of f0 per ns at Q = 1). Five thirty-seconds of each band-pass branch are therefore added to
the low-pass branch of the same side in R_LP. The band-pass state leads the low-pass state by exactly
90 degrees at every frequency, so the comparator input leads the low-pass output by atan(5/32) = 8.9
degrees, about 590 ns at 42 kHz, which takes out the filter's own AC lag. One eighth left an AC lag
of +137 ns at typical on the extracted core.

The full tone adds a lag that no AC run shows. The integrators' charge mirrors, whose pole falls with
a term current that the tone swings over more than a decade, and the tone's own edge filter put
cmp's edges 170 to 290 ns behind the AC prediction. Each tone edge therefore also puts 250 fF times
vdd of charge into the core's input through 2 Mohm, which advances the tone by about 200 ns (the
tone edge lead in the analog top).

Both tone currents reach the core's input through one 100 kohm and 0.5 pF RC, so that every edge has
the same 50 ns shape and the steering charge arrives spread out. The edge adds a delay but no offset.

The calibrate bench judges the decisions where they are made. During the four vote periods of the
last trial it times cmp's rising edges against the + sampling edges (e_r) and its falling edges
against the - sampling edges (e_f). A DC offset on the comparator input moves the rising edge earlier
and the falling edge later, so (e_f - e_r)/2 times 2 pi 42 kHz is the offset as a fraction of the
low-pass amplitude (decision offset, within 2%). Their mean, less the crossing that an AC run at the
same code and trial state predicts for the ideal three-level tone, is the detection lag (0 to 80 ns
is the budget). The bench's log lists each bit's eight samples and votes, so a reader can see which
bits were decided and which tied.

A DC error at the comparator input (mismatch in the GD terms under the tone, the expander, the
tone levels and the comparator) moves the signs of both samples of a period the same way. Where it is
larger than what the code's residual leaves at the sampling edges, both samples agree, one vote goes
each way, and a trial that should be kept ties and is cleared, which pulls f0 low. Those periods are
exactly the ones that show the sign of the offset, so `tune_sar` steps a signed trim current into the
R_LP pair in every vote period whose two samples agree: both high step it down, both low step it up.
The trim has 63 units of 4.44 nA on either side (about +-280 nA), saturates at its ends and is cleared
by reset. Its first step is 32 units, held to 16 and 8 units in the last two trials, where an offset
that first shows is small, and the step halves at each reversal. Settle periods never step the trim,
because their samples still carry the transient of the code change. The trim is held with the code
after done.

While `cal_en` is high, an input switch parks the sensor on vss, so a signal from a running machine
does not mistune the filter. A 100 kohm resistor in series with the switch hides the source's
capacitance from the splitter loop.

## Interface

| Pin | Direction | Description |
|---|---|---|
| iin | in | Signal current from the sensor, full-scale 2 uA peak; source up to 10 Mohm and 2 pF. The core's input rests at 0.50 V (typical), 0.55 V (slow_cold) and 0.41 V (fast_hot) on the schematic of f7d93a1 (not measured again on the drawn core), so a 10 Mohm source draws about 50 nA of DC from it once the switch closes, which shifts the low-pass branches but not the band-pass output |
| ibp | out | Band-pass output current into a load at about vdd/2 (50 kohm and 1 pF in the benches) |
| ibias | in | 1 uA reference current, from a source of 10 Mohm or more and at most 2 pF (every bench's own source) |
| code0..code5, trial, tone_p, tone_n, cal_en | in | From `tune_sar`, full-swing CMOS |
| trim0..trim5, trim6 | in | Offset trim from `tune_sar`: magnitude in units of 4.44 nA, and the side (low: into vlpp, high: into vlpn) |
| cmp | out | Comparator decision to `tune_sar`, low when `cal_en` is low |
| vdd, vss | supply | 1.08 to 1.32 V |

| Logic port of tune_sar | Description |
|---|---|
| clk | 252 kHz clock |
| rst_n | Asynchronous reset, active low; restarts the search with the tone off and the trim cleared |
| cmp | Comparator decision, synchronised inside |
| code[5:0], trial, tone_p, tone_n, cal_en, trim[6:0] | To the analog top |
| done | High once the code is held |

## Files

| Folder | What it holds |
|---|---|
| cells/ | One SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/ | `tune_sar`, its d_cosim wrapper and its self-checking testbench |
| model/ | The Verilog-A model of the filter (`make model` compiles it with OpenVAF) |
| flow/ | The stock OpenROAD flow's configuration for tune_sar, its SDC and the script that also times each Liberty corner alone |
| benches/ | ngspice decks (comparator, comparator_offset, dac, headroom, stability, startup) and command benches (calibrate, ac, imd, noise, model, logic) |
| aarlogtune/ | Raw-file reader, measurements (f0 and Q, IMD, integrated noise, low-pass lag, sampling at clock edges, the comparator's edges against the sampling edges and the tone's predicted crossing), the code search, the model's equations and fit, the readers of the logic bench's log and the flow's reports, and the ngspice runner of the command benches |
| tests/ | pytest tests of the measurements, the raw-file reader, the runner, the logic, the model and its fit, the flow's report reader, the plots, the layout's schematic reader and its substrate ties' reach, and the crossed-corner table; inputs the project writes are in tests/cases/, and the planted circuit, model, logic and layout faults in tests/faults/ |
| layout/ | The layout script of the core (`make layout`) |
| corners/ | The crossed corners (`make crossed`, outside CI), whose results are in doc/crossed_corners.rst |
| signoff/ | The sign-off configuration, its copy of the locked limits and the list of open items |
| doc/ | The datasheet, the design review, the design failures met so far, the crossed-corner results, the model's records and the datasheet plots |
| tools/ | Set-up script, the plot generators (datasheet curves and the layout picture), the crossed-corner table and the model's records |
