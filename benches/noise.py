#!/usr/bin/env python3
"""noise: input-referred noise from 10 kHz to the cutoff at the best code (.noise estimate)."""
import math

from nicaf_bench import BenchError, Search, corner_from_env, main_guard
import measure

F_LOW = 10e3
POINTS_PER_DECADE = 40


def noise():
    corner = corner_from_env()
    search = Search(corner)
    code = search.best()
    session = search.session
    session.set_pins(code, corner.band)
    f_high = corner.nominal_hz
    # the sweep ends on the first point of its grid at or past the cutoff, a hair beyond it
    decades = math.ceil(POINTS_PER_DECADE * math.log10(f_high / F_LOW) - 1e-9) / POINTS_PER_DECADE
    stop = F_LOW * 10 ** decades * (1 + 1e-9)

    # Vsp alone carries the whole differential input, so inoise is referred to it.
    # The analysis leaves its integrated plot current and the spectrum one before it.
    session.run([f"noise v(outp,outn) vsp dec {POINTS_PER_DECADE} {F_LOW:g} {stop:.9g}"])
    plots = session.session.plots()
    if len(plots) < 2 or not plots[1].startswith("noise"):
        raise BenchError(f"no noise spectrum among the plots {plots}")
    session.run([f"setplot {plots[1]}", "wrdata noise_density.txt inoise_spectrum onoise_spectrum"])
    data = measure.read_wrdata(corner.workdir / "noise_density.txt", ["frequency", "inoise_spectrum"])
    irn = measure.integrate_noise_vrms(data["frequency"], data["inoise_spectrum"], F_LOW, f_high)
    measure.print_figure("code", code)
    measure.print_figure("irn_uvrms", irn * 1e6)


if __name__ == "__main__":
    main_guard(noise)
