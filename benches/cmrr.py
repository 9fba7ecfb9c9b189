#!/usr/bin/env python3
"""cmrr: differential over common-mode-to-differential gain at the best code, 10 MHz range."""
import numpy

from nicaf_bench import Search, Stimulus, corner_from_env, fixture, main_guard, run_deck
import measure

POINTS_HZ = (1e6, 10e6)


def gains_db(corner, code, diff, cm, name):
    control = [
        "op",
        "ac dec 20 100k 20meg",
        "let g = abs(v(outp) - v(outn))",
        f"wrdata {name}.txt g",
    ]
    stimulus = Stimulus(code, corner.band, diff_ac=diff, cm_ac=cm)
    run_deck(corner, name, fixture(corner, stimulus), control)
    data = measure.read_wrdata(corner.workdir / f"{name}.txt", ["frequency", "g"])
    mag_db = 20 * numpy.log10(data["g"])
    return [measure.gain_at_db(data["frequency"], mag_db, f) for f in POINTS_HZ]


def cmrr():
    corner = corner_from_env(band_mhz=10)
    code = Search(corner).best()
    differential = gains_db(corner, code, 1.0, 0.0, "cmrr_dd")
    common = gains_db(corner, code, 0.0, 1.0, "cmrr_cd")
    measure.print_figure("code", code)
    measure.print_figure("cmrr_db", differential[0] - common[0])
    measure.print_figure("cmrr_10mhz_db", differential[1] - common[1])


if __name__ == "__main__":
    main_guard(cmrr)
