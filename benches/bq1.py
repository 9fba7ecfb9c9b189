#!/usr/bin/env python3
"""bq1: the first biquad's pole and Q at the corner's best code, loaded by the second biquad."""
from nicaf_bench import Search, Stimulus, corner_from_env, fixture, main_guard, run_deck
import measure

# from far below the pole, so that the first point serves as DC
SWEEP = "dec 100 10k 100meg"


def bq1():
    corner = corner_from_env()
    code = Search(corner).best()
    control = [
        "op",
        f"ac {SWEEP}",
        "let h1 = v(xdut.m1p) - v(xdut.m1n)",
        "wrdata bq1_ac.txt h1",
    ]
    run_deck(corner, "bq1_ac", fixture(corner, Stimulus(code, corner.band)), control)
    data = measure.read_wrdata(corner.workdir / "bq1_ac.txt", ["frequency", "h1"])
    f0, q = measure.biquad_pole(data["frequency"], data["h1"])

    measure.print_figure("code", code)
    measure.print_figure("f0_mhz", f0 / 1e6)
    measure.print_figure("f0_error_pct", 100 * (f0 / corner.nominal_hz - 1))
    measure.print_figure("q", q)


if __name__ == "__main__":
    main_guard(bq1)
