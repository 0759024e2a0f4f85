tune_sar in d_cosim with the comparator tied low
* Run from the project root after make: ngspice -b -D num_threads=1 -r OUT.raw tests/cases/tune_sar_cosim.sp

* Clock and reset through 1 kohm with 10 ns edges
Vclk clk_source 0 pulse(0 1.2 0 10n 10n 1.974127u 3.968254u)
Rclk clk_source clk 1k
Cclk clk 0 20f
Vrst rst_source 0 pwl(0 0 20u 0 20.01u 1.2)
Rrst rst_source rst_n 1k
Crst rst_n 0 20f
Vcmp cmp 0 0

* Logic
abridge_in [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_logic
asar [clk_d rst_n_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ trial_d tone_p_d tone_n_d cal_en_d done_d]
+ tune_sar
abridge_out [code5_d code4_d code3_d code2_d code1_d code0_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ trial_d tone_p_d tone_n_d cal_en_d done_d]
+ [code5 code4 code3 code2 code1 code0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trial tone_p tone_n cal_en done] to_analog

.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)
.model tune_sar d_cosim(simulation="ivlng" sim_args=["build/rtl/tune_sar_cosim.vvp"] delay=500p)
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=200p t_fall=200p)

.save v(clk) v(rst_n) v(tone_p) v(tone_n) v(trial) v(cal_en) v(done)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.tran 20n 780u
.end
