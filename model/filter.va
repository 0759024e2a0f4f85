// aarlogtune filter, tuning DAC, offset trim and comparator as continuous-time equations
`include "disciplines.vams"
`include "constants.vams"

module aarlogtune_model(iin, ibp, vlpp, vlpn, cmp,
                        code0, code1, code2, code3, code4, code5, trial, tone_p, tone_n, cal_en,
                        trim0, trim1, trim2, trim3, trim4, trim5, trim6, vdd, vss);
    inout iin, ibp, vlpp, vlpn, cmp;
    input code0, code1, code2, code3, code4, code5, trial, tone_p, tone_n, cal_en;
    input trim0, trim1, trim2, trim3, trim4, trim5, trim6;
    inout vdd, vss;
    electrical iin, ibp, vlpp, vlpn, cmp;
    electrical code0, code1, code2, code3, code4, code5, trial, tone_p, tone_n, cal_en;
    electrical trim0, trim1, trim2, trim3, trim4, trim5, trim6, vdd, vss;

    // states in microamperes as volts: integrators, their excess-phase poles, the tone edge and the comparator
    electrical x1, x2, v1, v2, tone, lag;

    // tuning law: f_w = f_lsb * (offset_units + code + h)
    parameter real f_lsb = 1.0e3 from (0:inf);
    parameter real offset_units = 16.26;
    // shape, the same at every code
    parameter real damping = 1.0 from (0:inf);
    parameter real lp_gain_dc = 80.0 from (1:inf);
    parameter real pole_ratio = 20.0 from (0:inf);
    parameter real zero_ratio = 10.0 from (0:inf);
    parameter real bp_gain = 1.0;
    parameter real lp_gain = 1.0;
    parameter real tap = 5.0 / 32.0;
    // R_LP pair, its rest current a side and the offset referred to one side
    parameter real r_lp = 200e3 from (0:inf);
    parameter real i_rest = 200e-9 from [0:inf);
    parameter real i_offset = 0.0;
    // comparator input: lag under the tone, then a high-gain stage with its delay as a pole
    parameter real t_lag = 0.0;
    parameter real t_cmp = 30e-9 from (0:inf);
    parameter real cmp_resolution = 0.2e-3 from (0:inf);
    // tone and trim currents, tone edges as one pole
    parameter real i_tone = 1.5e-6;
    parameter real t_tone = 50e-9 from (0:inf);
    parameter real i_trim_step = 4.44e-9;
    // input-referred white noise and output full-scale
    parameter real noise_density = 1e-12 from [0:inf);
    parameter real full_scale = 20e-6 from (0:inf);
    // input termination
    parameter real r_in = 1e3 from (0:inf);

    real vth, enable, h, dac_units, w0, wp, k, y1, y2, u, bp, lp, signal, trim_p, trim_n;
    real c0, c1, c2, c3, c4, c5, t0, t1, t2, t3, t4, t5, t6;

    // smooth logic threshold, so that the equations stay continuous through an edge
    analog function real level;
        input v, threshold;
        real v, threshold;
        level = 0.5 * (1.0 + tanh((v - threshold) / 0.02));
    endfunction

    analog begin
        vth = 0.5 * V(vdd, vss);

        // tuning DAC: the half unit is removed while a trial runs
        c0 = level(V(code0, vss), vth);
        c1 = level(V(code1, vss), vth);
        c2 = level(V(code2, vss), vth);
        c3 = level(V(code3, vss), vth);
        c4 = level(V(code4, vss), vth);
        c5 = level(V(code5, vss), vth);
        h = 0.5 * (1.0 - level(V(trial, vss), vth));
        dac_units = offset_units + c0 + 2 * c1 + 4 * c2 + 8 * c3 + 16 * c4 + 32 * c5 + h;
        w0 = `M_TWO_PI * f_lsb * dac_units;
        wp = pole_ratio * w0;
        k = pole_ratio / zero_ratio;
        y1 = (1.0 + k) * V(v1) - k * V(x1);
        y2 = (1.0 + k) * V(v2) - k * V(x2);

        // sensor input, parked while calibrating, and the tone with its edges, in microamperes
        enable = level(V(cal_en, vss), vth);
        I(iin, vss) <+ V(iin, vss) / r_in;
        I(iin, vss) <+ white_noise(noise_density * noise_density, "input");
        I(tone) <+ 1e-9 * ddt(V(tone));
        I(tone) <+ 1e-9 * (V(tone) - 1e6 * i_tone * enable
                           * (level(V(tone_p, vss), vth) - level(V(tone_n, vss), vth))) / t_tone;
        u = 1e6 * (1.0 - enable) * V(iin, vss) / r_in + V(tone);

        // band-pass integrator, its self term and the low-pass feedback
        I(x1) <+ 1e-9 * ddt(V(x1));
        I(x1) <+ -1e-9 * w0 * (u - damping * y1 - y2);
        // low-pass integrator with its loss
        I(x2) <+ 1e-9 * ddt(V(x2));
        I(x2) <+ -1e-9 * w0 * (y1 - y2 / lp_gain_dc);
        // excess phase of each integrator's output, a zero in the right half plane and a pole, both
        // tracking w0: y = (1 + k) v - k x with dv/dt = wp (x - v) is (1 - s/(z w0)) / (1 + s/(p w0)) x
        I(v1) <+ 1e-9 * ddt(V(v1));
        I(v1) <+ -1e-9 * wp * (V(x1) - V(v1));
        I(v2) <+ 1e-9 * ddt(V(v2));
        I(v2) <+ -1e-9 * wp * (V(x2) - V(v2));

        // outputs in amperes, limited at full-scale; the low-pass expander reads x2 itself
        bp = full_scale * tanh(1e-6 * bp_gain * y1 / full_scale);
        lp = full_scale * tanh(1e-6 * lp_gain * (V(x2) + tap * y1) / full_scale);
        I(vss, ibp) <+ bp;

        // offset trim, sign and magnitude
        t0 = level(V(trim0, vss), vth);
        t1 = level(V(trim1, vss), vth);
        t2 = level(V(trim2, vss), vth);
        t3 = level(V(trim3, vss), vth);
        t4 = level(V(trim4, vss), vth);
        t5 = level(V(trim5, vss), vth);
        t6 = level(V(trim6, vss), vth);
        trim_p = (1.0 - t6) * (t0 + 2 * t1 + 4 * t2 + 8 * t3 + 16 * t4 + 32 * t5) * i_trim_step;
        trim_n = t6 * (t0 + 2 * t1 + 4 * t2 + 8 * t3 + 16 * t4 + 32 * t5) * i_trim_step;

        // R_LP pair, the trim current into one side
        V(vlpp, vss) <+ r_lp * (i_rest + 0.5 * (lp + i_offset) + trim_p);
        V(vlpn, vss) <+ r_lp * (i_rest - 0.5 * (lp + i_offset) + trim_n);

        // comparator input lag and the comparator's pole
        signal = r_lp * (lp - t_lag * ddt(lp) + i_offset + trim_p - trim_n);
        I(lag) <+ 1e-9 * ddt(V(lag)) * t_cmp;
        I(lag) <+ 1e-9 * (V(lag) - signal);
        V(cmp, vss) <+ V(vdd, vss) * 0.5 * (1.0 + tanh(V(lag) / cmp_resolution)) * enable;
    end
endmodule
