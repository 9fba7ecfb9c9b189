#!/usr/bin/env python3
"""cmrr: common-mode and supply rejection at 1 MHz and at the cutoff, best code."""
import numpy

from nicaf_bench import BenchError, Search, corner_from_env, main_guard
import measure

LOW_HZ = 1e6


def gains_db(session, points, diff, cm, name):
    """Differential output against the pins' own differential or common mode, and that pin level."""
    # The common-mode source sits behind the vcm pin's own driver and the pins'
    # gate capacitance, so the gain is referred to what actually reaches the pins.
    pins = "(v(inp) - v(inn))" if diff else "(v(inp) + v(inn))/2"
    session.alter("vsp", acmag=diff / 2)
    session.alter("vsn", acmag=-diff / 2)
    session.alter("vcm", acmag=cm)
    sweep = f"dec 20 100k {2 * points[1]:g}"
    data = session.ac(name, sweep, {"g": f"abs(v(outp) - v(outn))/abs({pins})", "pin": f"abs({pins})"})
    gain = [measure.gain_at_db(data["frequency"], 20 * numpy.log10(data["g"]), f) for f in points]
    pin = [measure.gain_at_db(data["frequency"], 20 * numpy.log10(data["pin"]), f) for f in points]
    return gain, pin


def supply_gains_db(session, points):
    """Gain from vdd to the differential and to the common-mode output at each point."""
    session.alter("vsp", acmag=0)
    session.alter("vsn", acmag=0)
    session.alter("vcm", acmag=0)
    session.alter("vdd", acmag=1)
    # ngspice drops the end point of a two-point linear sweep, so a third lies beyond the cutoff
    low, cutoff = points
    data = session.ac("psrr_supply", f"lin 3 {low:g} {2 * cutoff - low:g}",
                      {"diff": "abs(v(outp) - v(outn))", "cm": "abs(v(outp) + v(outn))/2"})
    if not numpy.allclose(data["frequency"][:2], points, rtol=1e-9):
        raise BenchError(f"the supply sweep gave {list(data['frequency'])}, not {list(points)} first")
    return 20 * numpy.log10(data["diff"][:2]), 20 * numpy.log10(data["cm"][:2])


def cmrr():
    corner = corner_from_env()
    points = (LOW_HZ, corner.nominal_hz)
    search = Search(corner)
    code = search.best()
    # the gain from the source's EMF at the best code, taken before the sources below change
    freq, mag, _ = search.response(code)
    signal = [measure.gain_at_db(freq, mag, f) for f in points]
    search.session.set_pins(code, corner.band)
    differential, _ = gains_db(search.session, points, 1.0, 0.0, "cmrr_dd")
    common, pin_cm = gains_db(search.session, points, 0.0, 1.0, "cmrr_cd")
    measure.print_figure("code", code)
    measure.print_figure("cmrr_db", differential[0] - common[0])
    measure.print_figure("cmrr_cutoff_db", differential[1] - common[1])
    measure.print_figure("pin_cm_1mhz_db", pin_cm[0])
    measure.print_figure("pin_cm_cutoff_db", pin_cm[1])

    # supply rejection in the same session, against the gain from the source's EMF
    supply_diff, supply_cm = supply_gains_db(search.session, points)
    measure.print_figure("psrr_db", signal[0] - supply_diff[0])
    measure.print_figure("psrr_cutoff_db", signal[1] - supply_diff[1])
    measure.print_figure("psrr_cm_db", -supply_cm[0])
    measure.print_figure("psrr_cm_cutoff_db", -supply_cm[1])


if __name__ == "__main__":
    main_guard(cmrr)
