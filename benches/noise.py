"""Band-pass output noise at rest from 10 to 100 kHz and the dynamic range, at the code nearest 42 kHz."""

import topbench as tb
from aarlogtune import dynamic_range_db, integrated_noise, log, print_figure


def main():
    vdd = tb.corner().vdd
    code = tb.code_search(vdd).code
    body = "\n".join([
        tb.supply(vdd),
        tb.bias_source(),
        tb.input_source("DC 0", ac=1),
        tb.output_load(vdd),
        # sense current as a voltage, 1 V per A, so the output density reads in A/sqrt(Hz)
        "Hsense sense 0 Vsense 1",
        tb.held_logic(vdd, code),
        tb.TOP_INSTANCE,
        ".noise v(sense) Iin dec 40 1k 1Meg",
    ])
    spectrum = tb.run("noise", body, 900).plot("noise spectral density")
    noise = integrated_noise(spectrum.scale, spectrum["onoise_spectrum"].real, band=(10e3, 100e3))
    dr = dynamic_range_db(noise)
    log(f"code {code}: output noise {noise * 1e9:.3f} nA rms from 10 to 100 kHz, DR {dr:.2f} dB")
    print_figure("dr_db", dr)
    print_figure("noise_na", noise * 1e9)
    print_figure("code", code)


if __name__ == "__main__":
    main()
