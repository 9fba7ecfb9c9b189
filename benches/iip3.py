#!/usr/bin/env python3
"""iip3: two blockers above the band whose IM3 falls at 1 MHz, best code, 10 MHz range."""
import math

from nicaf_bench import SOURCE_OHMS, BenchError, Search, Stimulus, corner_from_env, fixture, main_guard, run_deck
import measure

BLOCKERS_HZ = (20e6, 39e6)
PRODUCT_HZ = 2 * BLOCKERS_HZ[0] - BLOCKERS_HZ[1]
BASE_HZ = 1e6
AMPLITUDE = 0.1          # differential peak of each blocker at the source, 200 mVpp
SETTLE = 1e-6
MEASURE_PERIODS = 1
STEP = 0.5e-9
LINE_TOLERANCE_DB = 2.0


def blocker_sources():
    # The fixture's source takes one waveform, so each blocker goes in as a current
    # source across Rsp or Rsn, the Norton form of an EMF in series with that resistor.
    current = AMPLITUDE / 2 / SOURCE_OHMS
    lines = []
    for index, f in enumerate(BLOCKERS_HZ):
        lines += [f"Iblk{index}p sp inp sin(0 {current:g} {f:g})",
                  f"Iblk{index}n sn inn sin(0 {-current:g} {f:g})"]
    return lines


def iip3():
    corner = corner_from_env(band_mhz=10)
    search = Search(corner)
    code = search.best()
    freq, mag, _ = search.response(code)

    stop = SETTLE + MEASURE_PERIODS / BASE_HZ
    stimulus = Stimulus(code, corner.band, diff_ac=0.0)
    control = [
        "save outp outn",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        "let out = v(outp) - v(outn)",
        "wrdata iip3_tran.txt out",
    ]
    run_deck(corner, "iip3_tran", fixture(corner, stimulus, blocker_sources()), control)
    data = measure.read_wrdata(corner.workdir / "iip3_tran.txt", ["time", "out"])
    product, *blockers = measure.line_amplitudes(data["time"], data["out"], [PRODUCT_HZ, *BLOCKERS_HZ],
                                                 BASE_HZ, MEASURE_PERIODS)

    # Each blocker must reach the output as the small-signal response says, which
    # catches a blocker of the wrong size or one that went in as common mode.
    for f, level in zip(BLOCKERS_HZ, blockers):
        expected = 20 * math.log10(AMPLITUDE) + measure.gain_at_db(freq, mag, f)
        found = 20 * math.log10(level) if level > 0 else -math.inf
        if abs(found - expected) > LINE_TOLERANCE_DB:
            raise BenchError(f"the {f / 1e6:g} MHz blocker reaches the output at {found:.2f} dBV, "
                             f"the response says {expected:.2f} dBV")

    # IM3 in dBc is the product referred to the input by the in-band gain at 1 MHz,
    # against one blocker at the source: 20 log10(V_im3 / |H(1 MHz)| / A).
    # IIP3 in dBVp is then 20 log10(A) - IM3 / 2.
    product_in = product / 10 ** (measure.gain_at_db(freq, mag, PRODUCT_HZ) / 20)
    measure.print_figure("code", code)
    measure.print_figure("im3_dbc", 20 * math.log10(product_in / AMPLITUDE))
    measure.print_figure("iip3_dbvp", measure.intercept_dbv(AMPLITUDE, product_in))


if __name__ == "__main__":
    main_guard(iip3)
