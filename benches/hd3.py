#!/usr/bin/env python3
"""hd3: third harmonic of a 200 mVpp differential tone at a third of the cutoff."""
from nicaf_bench import Search, Stimulus, corner_from_env, fixture, main_guard, run_deck
import measure

AMPLITUDE = 0.1          # differential peak, 200 mVpp
SETTLE_PERIODS = 8
MEASURE_PERIODS = 8
POINTS_PER_PERIOD = 256


def hd3():
    corner = corner_from_env()
    code = Search(corner).best()
    tone = corner.nominal_hz / 3
    period = 1 / tone
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    step = period / POINTS_PER_PERIOD

    stimulus = Stimulus(code, corner.band, diff_ac=0.0,
                        wave_p=f"sin(0 {AMPLITUDE / 2:g} {tone:g})",
                        wave_n=f"sin(0 {-AMPLITUDE / 2:g} {tone:g})")
    control = [
        "save outp outn",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "let out = v(outp) - v(outn)",
        "wrdata hd3_tran.txt out",
    ]
    run_deck(corner, "hd3_tran", fixture(corner, stimulus), control)
    data = measure.read_wrdata(corner.workdir / "hd3_tran.txt", ["time", "out"])
    measure.print_figure("code", code)
    measure.print_figure("hd3_dbc", measure.harmonic_dbc(data["time"], data["out"], tone,
                                                          harmonic=3, periods=MEASURE_PERIODS))


if __name__ == "__main__":
    main_guard(hd3)
