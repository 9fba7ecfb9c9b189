#!/usr/bin/env python3
"""psrr: vdd to the differential and the common-mode output at 1 and 10 MHz, best code, 10 MHz range."""
import numpy

from nicaf_bench import BenchError, Search, corner_from_env, main_guard
import measure

POINTS_HZ = (1e6, 10e6)


def supply_gains_db(session, code, band):
    """Gain from vdd to the differential and to the common-mode output at each point."""
    session.set_pins(code, band)
    session.alter("vsp", acmag=0)
    session.alter("vsn", acmag=0)
    session.alter("vdd", acmag=1)
    data = session.ac("psrr_supply", f"dec 1 {POINTS_HZ[0]:g} {POINTS_HZ[1]:g}",
                      {"diff": "abs(v(outp) - v(outn))", "cm": "abs(v(outp) + v(outn))/2"})
    if not numpy.allclose(data["frequency"], POINTS_HZ, rtol=1e-9):
        raise BenchError(f"the supply sweep gave {list(data['frequency'])}, not {list(POINTS_HZ)}")
    return 20 * numpy.log10(data["diff"]), 20 * numpy.log10(data["cm"])


def psrr():
    corner = corner_from_env(band_mhz=10)
    search = Search(corner)
    code = search.best()

    # the search's own sweep at the best code gives the differential gain
    freq, mag, _ = search.response(code)
    signal = [measure.gain_at_db(freq, mag, f) for f in POINTS_HZ]
    supply_diff, supply_cm = supply_gains_db(search.session, code, corner.band)

    measure.print_figure("code", code)
    measure.print_figure("psrr_db", signal[0] - supply_diff[0])
    measure.print_figure("psrr_10mhz_db", signal[1] - supply_diff[1])
    measure.print_figure("psrr_cm_db", -supply_cm[0])
    measure.print_figure("psrr_cm_10mhz_db", -supply_cm[1])


if __name__ == "__main__":
    main_guard(psrr)
