#!/usr/bin/env python3
"""noise: input-referred noise from 10 kHz to 10 MHz at the best code, 10 MHz range (.noise estimate)."""
from nicaf_bench import BenchError, Search, corner_from_env, main_guard
import measure

F_LOW = 10e3
F_HIGH = 10e6


def noise():
    corner = corner_from_env(band_mhz=10)
    search = Search(corner)
    code = search.best()
    session = search.session
    session.set_pins(code, corner.band)

    # Vsp alone carries the whole differential input, so inoise is referred to it.
    # The analysis leaves its integrated plot current and the spectrum one before it.
    session.run([f"noise v(outp,outn) vsp dec 40 {F_LOW:g} {F_HIGH:g}"])
    plots = session.session.plots()
    if len(plots) < 2 or not plots[1].startswith("noise"):
        raise BenchError(f"no noise spectrum among the plots {plots}")
    session.run([f"setplot {plots[1]}", "wrdata noise_density.txt inoise_spectrum onoise_spectrum"])
    data = measure.read_wrdata(corner.workdir / "noise_density.txt", ["frequency", "inoise_spectrum"])
    irn = measure.integrate_noise_vrms(data["frequency"], data["inoise_spectrum"], F_LOW, F_HIGH)
    measure.print_figure("code", code)
    measure.print_figure("irn_uvrms", irn * 1e6)


if __name__ == "__main__":
    main_guard(noise)
