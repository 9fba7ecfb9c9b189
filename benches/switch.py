#!/usr/bin/env python3
"""switch: range changes between every pair of ranges both ways, with a DC input, error 1 us after each."""
from nicaf_bench import (BANK_A, CODES, RAMP, RANGE_PINS, Search, Stimulus, code_bits, corner_from_env, fixture,
                         main_guard, pin_wave, run_deck, supply_ramp, switch_ronc_ns)
import measure

INPUT_DC = 0.1            # differential DC input
FIRST_SWITCH = 12e-6      # after power-up in the 10 MHz range
WINDOW = 2e-6
CHECK = 1e-6

# 10 to 5, 5 to 20, 20 to 10, 10 to 20, 20 to 5 and 5 to 10: each ordered pair once
SEQUENCE = [10, 5, 20, 10, 20, 5, 10]


def final_level(session, code, band):
    session.set_pins(code, band)
    return session.operating_point({"out": "v(outp) - v(outn)"})["out"]


def distinct_codes(searches, best):
    """A code per range, the best one unless another range holds it already.

    The ranges often share their best code. A later range then takes the nearest
    free code to its nominal, so the code lines switch together with the band.
    """
    codes = {}
    for band_mhz, search in searches.items():
        target = search.corner.nominal_hz
        free = [code for code in range(max(0, best[band_mhz] - 2), min(CODES, best[band_mhz] + 3))
                if code not in codes.values()]
        codes[band_mhz] = min(free, key=lambda code: abs(search.cutoff(code) - target))
    return codes


def switch():
    corners = {band_mhz: corner_from_env(band_mhz=band_mhz) for band_mhz in (10, 5, 20)}
    first = Search(corners[10])
    searches = {10: first}
    searches.update({band_mhz: Search(corners[band_mhz], session=first.session) for band_mhz in (5, 20)})
    best = {band_mhz: search.best() for band_mhz, search in searches.items()}
    codes = distinct_codes(searches, best)
    # bank A is in for 5 and 10 MHz, and its switches see the lower gate drive at 10 MHz's code
    bank_a_ronc = switch_ronc_ns(first, best[10], BANK_A)

    session = first.session
    session.alter("vsp", dc=INPUT_DC / 2)
    session.alter("vsn", dc=-INPUT_DC / 2)
    levels = {band_mhz: final_level(session, codes[band_mhz], RANGE_PINS[band_mhz]) for band_mhz in codes}

    # power up in the 10 MHz range, then change range and code together
    wide = corners[10]
    times = [0.0] + [FIRST_SWITCH + index * WINDOW for index in range(len(SEQUENCE) - 1)]
    stop = times[-1] + WINDOW
    stimulus = supply_ramp(wide, Stimulus(codes[10], RANGE_PINS[10], diff_ac=0.0, diff_dc=INPUT_DC))
    states = [(time, codes[band_mhz], RANGE_PINS[band_mhz]) for time, band_mhz in zip(times, SEQUENCE)]
    for bit in range(4):
        stimulus.pins[f"code{bit}"] = pin_wave([(time, code_bits(code)[bit]) for time, code, _ in states],
                                               wide.vdd, ramp=RAMP)
    for bit in range(2):
        stimulus.pins[f"band{bit}"] = pin_wave([(time, band[bit]) for time, _, band in states], wide.vdd, ramp=RAMP)

    control = ["save outp outn", f"tran 5n {stop:g} 0 10n", "let out = v(outp) - v(outn)", "wrdata switch_tran.txt out"]
    run_deck(wide, "switch_tran", fixture(wide, stimulus), control)
    data = measure.read_wrdata(wide.workdir / "switch_tran.txt", ["time", "out"])

    errors = []
    for time, before, after in zip(times[1:], SEQUENCE, SEQUENCE[1:]):
        error = measure.settle_error_pct(data["time"], data["out"], time + CHECK, levels[after])
        measure.print_figure(f"from{before}_to{after}_error_pct", error)
        errors.append(error)
    for band_mhz in (10, 5, 20):
        measure.print_figure(f"code_{band_mhz}mhz", codes[band_mhz])
        measure.print_figure(f"best_code_{band_mhz}mhz", best[band_mhz])
    measure.print_figure("code_spread", max(best.values()) - min(best.values()))
    measure.print_figure("bank_a_ronc_ns", bank_a_ronc)
    measure.print_figure("settle_error_pct", measure.worst(errors, "max"))


if __name__ == "__main__":
    main_guard(switch)
