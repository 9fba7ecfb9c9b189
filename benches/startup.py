#!/usr/bin/env python3
"""startup: time from the start of the supply ramp until the regulator and every filter node settle."""
from nicaf_bench import Search, Stimulus, corner_from_env, fixture, main_guard, run_deck, settle_time, supply_ramp
import measure

STOP = 30e-6
TOLERANCE = 2e-3
NODES = ["xdut.vreg", "vcm", "xdut.xbq1.n1p", "xdut.xbq1.n1n", "xdut.m1p", "xdut.m1n",
         "xdut.xbq2.n1p", "xdut.xbq2.n1n", "xdut.m2p", "xdut.m2n", "outp", "outn"]


def startup():
    corner = corner_from_env(band_mhz=10)
    code = Search(corner).best()
    stimulus = supply_ramp(corner, Stimulus(code, corner.band, diff_ac=0.0))
    names = [f"n{index}" for index in range(len(NODES))]
    control = ["tran 10n {:g} 0 20n".format(STOP)]
    control += [f"let {name} = v({node})" for name, node in zip(names, NODES)]
    control += ["wrdata startup_tran.txt " + " ".join(names)]
    run_deck(corner, "startup_tran", fixture(corner, stimulus), control)
    data = measure.read_wrdata(corner.workdir / "startup_tran.txt", ["time"] + names)

    # the final window must be flat, or the run was too short to call
    worst = measure.worst([settle_time(data["time"], data[name], TOLERANCE, node)
                           for name, node in zip(names, NODES)], "max")
    if worst > 0.8 * STOP:
        raise measure.MeasureError(f"nodes settle only at {worst * 1e6:.1f} us, too near the end of the run")
    measure.print_figure("code", code)
    measure.print_figure("vreg_v", float(data["n0"][-1]))
    measure.print_figure("settle_us", worst * 1e6)


if __name__ == "__main__":
    main_guard(startup)
