#!/usr/bin/env python3
"""cmrr: common-mode and supply rejection at the best code, 10 MHz range."""
import numpy

from nicaf_bench import BenchError, Search, corner_from_env, main_guard
import measure

POINTS_HZ = (1e6, 10e6)


def gains_db(session, diff, cm, name):
    """Differential output against the pins' own differential or common mode, and that pin level."""
    # The common-mode source sits behind the vcm pin's own driver and the pins'
    # gate capacitance, so the gain is referred to what actually reaches the pins.
    pins = "(v(inp) - v(inn))" if diff else "(v(inp) + v(inn))/2"
    session.alter("vsp", acmag=diff / 2)
    session.alter("vsn", acmag=-diff / 2)
    session.alter("vcm", acmag=cm)
    data = session.ac(name, "dec 20 100k 20meg", {"g": f"abs(v(outp) - v(outn))/abs({pins})", "pin": f"abs({pins})"})
    gain = [measure.gain_at_db(data["frequency"], 20 * numpy.log10(data["g"]), f) for f in POINTS_HZ]
    pin = [measure.gain_at_db(data["frequency"], 20 * numpy.log10(data["pin"]), f) for f in POINTS_HZ]
    return gain, pin


def supply_gains_db(session):
    """Gain from vdd to the differential and to the common-mode output at each point."""
    session.alter("vsp", acmag=0)
    session.alter("vsn", acmag=0)
    session.alter("vcm", acmag=0)
    session.alter("vdd", acmag=1)
    data = session.ac("psrr_supply", f"dec 1 {POINTS_HZ[0]:g} {POINTS_HZ[1]:g}",
                      {"diff": "abs(v(outp) - v(outn))", "cm": "abs(v(outp) + v(outn))/2"})
    if not numpy.allclose(data["frequency"], POINTS_HZ, rtol=1e-9):
        raise BenchError(f"the supply sweep gave {list(data['frequency'])}, not {list(POINTS_HZ)}")
    return 20 * numpy.log10(data["diff"]), 20 * numpy.log10(data["cm"])


def cmrr():
    corner = corner_from_env(band_mhz=10)
    search = Search(corner)
    code = search.best()
    # the gain from the source's EMF at the best code, taken before the sources below change
    freq, mag, _ = search.response(code)
    signal = [measure.gain_at_db(freq, mag, f) for f in POINTS_HZ]
    search.session.set_pins(code, corner.band)
    differential, _ = gains_db(search.session, 1.0, 0.0, "cmrr_dd")
    common, pin_cm = gains_db(search.session, 0.0, 1.0, "cmrr_cd")
    measure.print_figure("code", code)
    measure.print_figure("cmrr_db", differential[0] - common[0])
    measure.print_figure("cmrr_10mhz_db", differential[1] - common[1])
    measure.print_figure("pin_cm_1mhz_db", pin_cm[0])
    measure.print_figure("pin_cm_10mhz_db", pin_cm[1])

    # supply rejection in the same session, against the gain from the source's EMF
    supply_diff, supply_cm = supply_gains_db(search.session)
    measure.print_figure("psrr_db", signal[0] - supply_diff[0])
    measure.print_figure("psrr_10mhz_db", signal[1] - supply_diff[1])
    measure.print_figure("psrr_cm_db", -supply_cm[0])
    measure.print_figure("psrr_cm_10mhz_db", -supply_cm[1])


if __name__ == "__main__":
    main_guard(cmrr)
