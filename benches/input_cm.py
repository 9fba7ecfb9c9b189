#!/usr/bin/env python3
"""input_cm: DC gain and cutoff with the source's common mode off vcm, best code found at vcm, 10 MHz range."""
import sys

import numpy

from nicaf_bench import SWEEP, Search, corner_from_env, main_guard
import measure

SHIFTS_MV = {"low": -25, "high": 25}
SWEEP_MV = numpy.arange(-100, 101, 10)
GAIN_WINDOW_DB = (-1.0, 1.0)


def response_at(search, code, shift_mv):
    """DC gain and cutoff error with the source's common mode shift_mv from the vcm pin."""
    session = search.session
    session.set_pins(code, search.corner.band)
    session.alter("vcm", dc=shift_mv * 1e-3)
    data = session.ac(f"input_cm_{shift_mv:+d}mv", SWEEP, {"h": "db(abs(v(outp) - v(outn)))"})
    gain = measure.dc_gain_db(data["frequency"], data["h"], f_max=20e3)
    fc = measure.cutoff_hz(data["frequency"], data["h"])
    nominal = search.corner.nominal_hz
    return gain, 100 * (fc - nominal) / nominal


def input_cm(sweep=False):
    corner = corner_from_env(band_mhz=10)
    search = Search(corner)
    code = search.best()
    measure.print_figure("code", code)
    freq, mag, _ = search.response(code)
    measure.print_figure("dc_gain_at_vcm_db", measure.dc_gain_db(freq, mag, f_max=20e3))

    if not sweep:
        for label, shift in SHIFTS_MV.items():
            gain, error = response_at(search, code, shift)
            measure.print_figure(f"dc_gain_{label}_db", gain)
            measure.print_figure(f"fc_error_{label}_pct", error)
        return

    rows = [(shift, *response_at(search, code, int(shift))) for shift in SWEEP_MV]
    table = "\n".join(f"{shift:d} {gain:.4f} {error:.3f}" for shift, gain, error in rows)
    (corner.workdir / "input_cm_sweep.txt").write_text(f"shift_mv dc_gain_db fc_error_pct\n{table}\n")
    low, high = measure.span_within(SWEEP_MV, [gain for _, gain, _ in rows], *GAIN_WINDOW_DB, 0)
    measure.print_figure("cm_low_mv", low)
    measure.print_figure("cm_high_mv", high)


if __name__ == "__main__":
    main_guard(lambda: input_cm(sweep=sys.argv[1:] == ["sweep"]))
