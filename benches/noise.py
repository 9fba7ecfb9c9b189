#!/usr/bin/env python3
"""noise: input-referred noise from 10 kHz to 10 MHz at the best code, 10 MHz range (.noise estimate)."""
from nicaf_bench import Search, Stimulus, corner_from_env, fixture, main_guard, run_deck
import measure

F_LOW = 10e3
F_HIGH = 10e6


def noise():
    corner = corner_from_env(band_mhz=10)
    code = Search(corner).best()

    # Vsp alone carries the whole differential input, so inoise is referred to it
    control = [
        "op",
        f"noise v(outp,outn) vsp dec 40 {F_LOW:g} {F_HIGH:g}",
        "setplot noise1",
        "wrdata noise_density.txt inoise_spectrum onoise_spectrum",
    ]
    run_deck(corner, "noise", fixture(corner, Stimulus(code, corner.band)), control)
    data = measure.read_wrdata(corner.workdir / "noise_density.txt", ["frequency", "inoise_spectrum"])
    irn = measure.integrate_noise_vrms(data["frequency"], data["inoise_spectrum"], F_LOW, F_HIGH)
    measure.print_figure("code", code)
    measure.print_figure("irn_uvrms", irn * 1e6)


if __name__ == "__main__":
    main_guard(noise)
