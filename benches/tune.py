#!/usr/bin/env python3
"""tune: best code for the range, then cutoff, attenuation, DC gain and passband."""
from nicaf_bench import BANK_B, CODES, MID_CODE, Search, corner_from_env, main_guard, switch_ronc_ns
import measure

def tune():
    corner = corner_from_env()
    search = Search(corner)
    code = search.best()
    freq, mag, fc = search.response(code)
    nominal = corner.nominal_hz

    dc = measure.dc_gain_db(freq, mag, f_max=20e3)
    rows = "\n".join(f"{f:.6e} {m:.6f}" for f, m in zip(freq, mag))
    (corner.workdir / "best_response.txt").write_text(f"frequency gain_db\n{rows}\n")
    measure.print_figure("code", code)
    measure.print_figure("code_margin", min(code, CODES - 1 - code))
    measure.print_figure("fc_mhz", fc / 1e6)
    measure.print_figure("fc_error_pct", 100 * (fc - nominal) / nominal)
    measure.print_figure("fc_untrimmed_error_pct", 100 * (search.cutoff(MID_CODE) - nominal) / nominal)
    measure.print_figure("atten_db", measure.attenuation_db(freq, mag, 2 * nominal, dc))
    measure.print_figure("dc_gain_db", dc)
    measure.print_figure("passband_error_db", measure.passband_error_db(freq, mag, fc, dc))

    # code step at the chosen code and the span of the whole code range
    neighbours = [c for c in (code - 1, code + 1) if 0 <= c < CODES]
    steps = [abs(search.cutoff(c) / fc - 1) * 100 for c in neighbours]
    measure.print_figure("step_pct", measure.worst(steps, "max"))
    measure.print_figure("span", search.cutoff(CODES - 1) / search.cutoff(0))

    # bank B is in for 5 MHz alone; bank A's switches are judged by the switch bench
    if corner.band_mhz == 5:
        measure.print_figure("bank_ronc_ns", switch_ronc_ns(search, code, BANK_B))


if __name__ == "__main__":
    main_guard(tune)
