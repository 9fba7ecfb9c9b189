#!/usr/bin/env python3
"""startup: time from the start of the supply ramp until the regulator and every filter node settle."""
from nicaf_bench import Search, Stimulus, corner_from_env, fixture, main_guard, run_deck, settling_time, supply_ramp
import measure

STOP = 30e-6
TOLERANCE = 2e-3
NODES = ["xdut.vreg", "xdut.xreg.f", "xdut.xreg.vtap", "vcm", "xdut.xbq1.n1p", "xdut.xbq1.n1n", "xdut.m1p",
         "xdut.m1n", "xdut.xbq2.n1p", "xdut.xbq2.n1n", "xdut.m2p", "xdut.m2n", "outp", "outn"]


def startup():
    corner = corner_from_env(band_mhz=10)
    search = Search(corner)
    code = search.best()
    names = [f"n{index}" for index in range(len(NODES))]

    # every node's operating point at the same code and corner, without a ramp
    search.session.set_pins(code, corner.band)
    target = search.session.operating_point({name: f"v({node})" for name, node in zip(names, NODES)})

    stimulus = supply_ramp(corner, Stimulus(code, corner.band, diff_ac=0.0))
    control = ["save " + " ".join(NODES), "tran 10n {:g} 0 20n".format(STOP)]
    control += [f"let {name} = v({node})" for name, node in zip(names, NODES)]
    control += ["wrdata startup_tran.txt " + " ".join(names)]
    run_deck(corner, "startup_tran", fixture(corner, stimulus), control)
    data = measure.read_wrdata(corner.workdir / "startup_tran.txt", ["time"] + names)

    settled = settling_time(data, names, NODES, target, TOLERANCE, STOP)
    final_error = measure.worst([abs(data[name][-1] - target[name]) for name in names], "max")
    f_index, tap_index = NODES.index("xdut.xreg.f"), NODES.index("xdut.xreg.vtap")
    tap_error = abs(data[names[f_index]][-1] - data[names[tap_index]][-1])

    measure.print_figure("code", code)
    measure.print_figure("vreg_v", float(data["n0"][-1]))
    measure.print_figure("final_error_mv", final_error * 1e3)
    measure.print_figure("f_tap_error_mv", tap_error * 1e3)
    measure.print_figure("settle_us", settled * 1e6)


if __name__ == "__main__":
    main_guard(startup)
