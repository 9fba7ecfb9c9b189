#!/usr/bin/env python3
"""idd: supply current at the best code, averaged over a transient after power-up."""
import numpy

from nicaf_bench import Search, Stimulus, corner_from_env, fixture, main_guard, run_deck, supply_ramp
import measure

STOP = 12e-6
WINDOW = (8e-6, 12e-6)


def idd():
    corner = corner_from_env()
    code = Search(corner).best()
    stimulus = Stimulus(code, corner.band, diff_ac=0.0)
    supply_ramp(corner, stimulus)
    control = [
        "save i(vdd)",
        f"tran 10n {STOP:g} 0 10n",
        "let idd = -i(vdd)",
        "wrdata idd_tran.txt idd",
    ]
    run_deck(corner, "idd_tran", fixture(corner, stimulus), control)
    data = measure.read_wrdata(corner.workdir / "idd_tran.txt", ["time", "idd"])
    time, current = data["time"], data["idd"]
    window = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if window.sum() < 10:
        raise measure.MeasureError("too few points in the averaging window")
    average = float(numpy.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))
    measure.print_figure("code", code)
    measure.print_figure("idd_ma", average * 1e3)


if __name__ == "__main__":
    main_guard(idd)
