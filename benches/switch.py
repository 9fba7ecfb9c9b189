#!/usr/bin/env python3
"""switch: range change both ways with a DC input, error 1 us after each switch against the final level."""
from nicaf_bench import (CODES, RAMP, Search, Stimulus, code_bits, corner_from_env, fixture, main_guard, pin_wave,
                         run_deck, supply_ramp)
import measure

INPUT_DC = 0.1            # differential DC input
FIRST_SWITCH = 12e-6      # after power-up in the 10 MHz range
WINDOW = 2e-6
CHECK = 1e-6


def final_level(session, code, band):
    session.set_pins(code, band)
    return session.operating_point({"out": "v(outp) - v(outn)"})["out"]


def next_best(search, code):
    """The neighbour of code whose cutoff lies nearest the range's nominal."""
    target = search.corner.nominal_hz
    neighbours = [c for c in (code - 1, code + 1) if 0 <= c < CODES]
    return min(neighbours, key=lambda c: abs(search.cutoff(c) - target))


def switch():
    wide = corner_from_env(band_mhz=10)
    narrow = corner_from_env(band_mhz=5)
    search_wide = Search(wide)
    code_wide = search_wide.best()
    search_narrow = Search(narrow, session=search_wide.session)
    code_narrow = search_narrow.best()

    # The two ranges often share their best code. The 5 MHz state then takes the
    # next nearest, so the code lines switch together with the band.
    if code_narrow == code_wide:
        code_narrow = next_best(search_narrow, code_wide)
    session = search_wide.session
    session.alter("vsp", dc=INPUT_DC / 2)
    session.alter("vsn", dc=-INPUT_DC / 2)
    level_wide = final_level(session, code_wide, 0)
    level_narrow = final_level(session, code_narrow, 1)

    # power up in the 10 MHz range, then change band and code together, and back
    back = FIRST_SWITCH + WINDOW
    stop = back + WINDOW
    stimulus = supply_ramp(wide, Stimulus(code_wide, 0, diff_ac=0.0, diff_dc=INPUT_DC))
    states = [(0.0, code_wide, 0), (FIRST_SWITCH, code_narrow, 1), (back, code_wide, 0)]
    for pin in range(5):
        name = "band" if pin == 4 else f"code{pin}"
        levels = [(time, band if pin == 4 else code_bits(code)[pin]) for time, code, band in states]
        stimulus.pins[name] = pin_wave(levels, wide.vdd, ramp=RAMP)

    control = ["save outp outn", f"tran 5n {stop:g} 0 10n", "let out = v(outp) - v(outn)", "wrdata switch_tran.txt out"]
    run_deck(wide, "switch_tran", fixture(wide, stimulus), control)
    data = measure.read_wrdata(wide.workdir / "switch_tran.txt", ["time", "out"])

    to_narrow = measure.settle_error_pct(data["time"], data["out"], FIRST_SWITCH + CHECK, level_narrow)
    to_wide = measure.settle_error_pct(data["time"], data["out"], back + CHECK, level_wide)
    measure.print_figure("code_10mhz", code_wide)
    measure.print_figure("code_5mhz", code_narrow)
    measure.print_figure("to_5mhz_error_pct", to_narrow)
    measure.print_figure("to_10mhz_error_pct", to_wide)
    measure.print_figure("settle_error_pct", measure.worst([to_narrow, to_wide], "max"))


if __name__ == "__main__":
    main_guard(switch)
