* aarlogtune analog top (filter_core, tune_dac and comparator come from the deck)
.include input_switch.spice

.subckt aarlogtune iin ibp ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp vdd vss

* logic inputs
Xbc0 code0_b code0 vdd vss sg13g2_buf_1
Xbc1 code1_b code1 vdd vss sg13g2_buf_1
Xbc2 code2_b code2 vdd vss sg13g2_buf_1
Xbc3 code3_b code3 vdd vss sg13g2_buf_1
Xbc4 code4_b code4 vdd vss sg13g2_buf_1
Xbc5 code5_b code5 vdd vss sg13g2_buf_1
Xbtrial trial_b trial vdd vss sg13g2_buf_1
Xbtonep tone_p_b tone_p vdd vss sg13g2_buf_1
Xbtonen tone_n_b tone_n vdd vss sg13g2_buf_1
Xbcal cal_en_b cal_en vdd vss sg13g2_buf_1
Xbt0 trim0_b trim0 vdd vss sg13g2_buf_1
Xbt1 trim1_b trim1 vdd vss sg13g2_buf_1
Xbt2 trim2_b trim2 vdd vss sg13g2_buf_1
Xbt3 trim3_b trim3 vdd vss sg13g2_buf_1
Xbt4 trim4_b trim4 vdd vss sg13g2_buf_1
Xbt5 trim5_b trim5 vdd vss sg13g2_buf_1
Xbt6 trim6_b trim6 vdd vss sg13g2_buf_1

* blocks; the sensor is cut off and parked while the test tone runs, and the offset trim feeds the R_LP pair
Xswitch iin iin_core cal_en_b vdd vss input_switch
Xcore iin_core ibp vlpp vlpn itun iref vdd vss vinp vinp vinn vinn filter_core
Xdac ibias code0_b code1_b code2_b code3_b code4_b code5_b trial_b tone_p_b tone_n_b cal_en_b
+ trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b trim6_b itun iref iin_core icmp vlpp vlpn vdd vss tune_dac
Xcmp vlpp vlpn cmp_out icmp cal_en_b vdd vss comparator

* tone edge lead
* Each tone edge also puts a charge of 250 fF times vdd into the core input, spread over 0.5 us by
* 2 Mohm. That advances the tone by about 200 ns and takes back the delay of the DAC's edge filter and
* steering and the filter's large-signal lag under the tone, which the AC prediction does not see. The
* - line is inverted so that each charge has the sign of its edge's current step.
Xbtoneni tone_n_i tone_n_b vdd vss sg13g2_inv_1
XClp tone_p_b leadp cap_cmim w=13u l=13u ; 250 fF, 300 fC per edge at 1.2 V
XRlp leadp iin_core vss rppd w=0.5u l=327u b=11 ; 2 Mohm, 0.6 uA at most on top of the tone
XCln tone_n_i leadn cap_cmim w=13u l=13u ; matched to the + side
XRln leadn iin_core vss rppd w=0.5u l=327u b=11

* comparator out to the synchroniser
Xbcmp cmp cmp_out vdd vss sg13g2_buf_1

* wire estimates: logic lines about 100 um, I_tun and I_ref runs about 200 um, LP pair into the comparator
* and the trim
Cwtrial trial_b vss 5f
Cwtonep tone_p_b vss 5f
Cwtonen tone_n_b vss 5f
Cwcal cal_en_b vss 8f
Cwtrim0 trim0_b vss 5f
Cwtrim1 trim1_b vss 5f
Cwtrim2 trim2_b vss 5f
Cwtrim3 trim3_b vss 5f
Cwtrim4 trim4_b vss 5f
Cwtrim5 trim5_b vss 5f
Cwtrim6 trim6_b vss 5f
Cwitun itun vss 20f
Cwiref iref vss 20f
Cwicmp icmp vss 10f
Cwlpp vlpp vss 15f
Cwlpn vlpn vss 15f
Cwcmp cmp_out vss 3f
Cwtonei tone_n_i vss 3f
.ends aarlogtune
