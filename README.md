# aarlogtune

aarlogtune is a class-AB log-domain band-pass filter for the ultrasonic channel of a machine-condition
monitor, on IHP SG13G2 (`sg13_lv` MOS, `cap_cmim`, `rppd`). It centres at 42 kHz with a Q of 1 and
runs from a 1.08 to 1.32 V supply over -40 to 85 C. Every signal inside is a pair of positive currents
whose log is held on gate voltages, so f0 = I_tun / (2 pi n Ut C) and Q is set by device ratios alone.
Because n, Ut and the MIM capacitance move f0 by about +-15% over the corners, a start-up calibration
sets I_tun: a successive-approximation search in SystemVerilog steps a 6-bit current DAC while a
three-level 42 kHz test tone runs through the filter, and decides each bit on the phase of the
low-pass output, which crosses zero at the tone's mid-pulse edges exactly when f0 is 42 kHz.

## Block diagram

```
                 input_switch                filter_core
 iin (sensor) --o/ o--+--> splitter --> integrator x1 --+--> expander_bp ------------> ibp
                      |     (ORA)          ^    |       |
                      |                    |    v       |
                      |                    +-- integrator x2 --> expander_lp --> R_LP pair
                      |                cmfb, shared by both integrators             | vlpp, vlpn
                      | itest (0,+,+,0,-,-)                                         v
                      +------------------ tune_dac <-- ibias 1 uA             comparator
                                  itun, iref ^  ^ icmp --------------------------->|  cmp
                                             |                                     v
                      code[5:0] trial tone_p tone_n cal_en ----- tune_sar <-- clk 252 kHz, rst_n --> done
```

| Block | File | What it does |
|---|---|---|
| splitter | cells/splitter.spice | Class-AB input: I_inp - I_inn = I_in with I_inp I_inn = I_ref^2, iin held by an ORA |
| integrator | cells/integrator.spice | GD cells into 24 pF of cap_cmim per node, used twice |
| cmfb | cells/cmfb.spice | Cross-coupled common-mode feedback shared by both integrators |
| expander | cells/expander.spice | Band-pass output to ibp, low-pass output into the 200 kohm R_LP pair |
| filter_core | cells/filter_core.spice | The above, V_ref and the I_tun fan-out |
| tune_dac | cells/tune_dac.spice | I_tun = 72 nA + 4.35 nA x (code + h), I_ref, the test tone and the comparator bias |
| comparator | cells/comparator.spice | pMOS-input pair, common-source stage and inverter, clamped off after done |
| input_switch | cells/input_switch.spice | Parks the sensor on vss while the test tone runs |
| aarlogtune | cells/aarlogtune.spice | Analog top, with kit buffers on every logic input |
| tune_sar | rtl/tune_sar.sv | Tone divider and the search |

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the EDA tools
and the IHP kit under `PDK_ROOT`). Each first runs `tools/setup.sh`, which installs the Debian and
PyPI packages the project uses and stops with a clear message when a tool that only the machine
image provides is missing.

| Command | What it does |
|---|---|
| `make calibrate` | Builds the RTL and runs the start-up calibration of the whole circuit on transistors at the typical corner (tt, 1.2 V, 27 C), printing the calibrated f0, the code, the done time and the power after done |
| `make test` | What CI runs: the Python and logic tests, then `signoff run` whole on every configuration in `signoff/`, then the list of open items |

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice 45
with XSPICE and its Icarus co-simulation library, Icarus Verilog, Verilator and the IHP SG13G2 kit.
`signoff run` judges every row of the specification from the project's own benches. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which CI prints, with the reason for each item.
