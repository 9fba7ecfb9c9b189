#!/usr/bin/env python3
"""cm: common mode of every filter node pair, each biquad's common-mode loop gain, and a start from the rails."""
import sys

from nicaf_bench import Search, Stimulus, corner_from_env, fixture, main_guard, run_deck, settling_time
import measure

PAIRS = {
    "bq1_n1": ("xdut.xbq1.n1p", "xdut.xbq1.n1n"),
    "bq1_n2": ("xdut.m1p", "xdut.m1n"),
    "bq2_n1": ("xdut.xbq2.n1p", "xdut.xbq2.n1n"),
    "bq2_n2": ("xdut.m2p", "xdut.m2n"),
    "out": ("outp", "outn"),
}
BIQUADS = {"bq1": ("bq1_n1", "bq1_n2"), "bq2": ("bq2_n1", "bq2_n2")}
LOOP_HZ = 1e3
RECOVERY_STOP = 10e-6
TOLERANCE = 2e-3


def offsets(session):
    """Common mode of every node pair against vcm, and the output's differential offset."""
    quantities = {name: f"(v({plus}) + v({minus}))/2 - v(vcm)" for name, (plus, minus) in PAIRS.items()}
    levels = session.operating_point(quantities | {"out_diff": "v(outp) - v(outn)"})
    output = levels.pop("out_diff")
    return levels, output


def injections():
    """Common-mode current sources on every node pair of the biquads, off until a loop gain needs one."""
    lines = []
    for node in (node for pair in BIQUADS.values() for node in pair):
        plus, minus = PAIRS[node]
        lines += [f"Iinj{node}p 0 {plus} dc 0 ac 0", f"Iinj{node}n 0 {minus} dc 0 ac 0"]
    return lines


def loop_gain(session, biquad):
    first, second = BIQUADS[biquad]
    session.alter("vsp", acmag=0)
    session.alter("vsn", acmag=0)
    columns = {}
    for source in (first, second):
        for side in "pn":
            session.alter(f"iinj{source}{side}", acmag=1e-6)
        expressions = {f"{node}_cm": "(v({}) + v({}))/2".format(*PAIRS[node]) for node in (first, second)}
        data = session.ac(f"cm_{biquad}_{source}", f"lin 1 {LOOP_HZ:g} {LOOP_HZ:g}", expressions)
        columns[source] = (complex(data[f"{first}_cm"][0]), complex(data[f"{second}_cm"][0]))
        for side in "pn":
            session.alter(f"iinj{source}{side}", acmag=0)

    # node 2 sees Gm_2's common-mode current, node 1 sees Gm_fb's: T is their product
    into_first, _ = columns[first]
    forward = columns[first][1] / into_first
    back = columns[second][0] / columns[second][1]
    return (forward * back).real


HELD = [node for pair in PAIRS.values() for node in pair if node.startswith("xdut.")]


def recovery(corner, code, target, level, name):
    """Time for every held filter node to return to its operating point at the same code."""
    nodes = HELD
    stimulus = Stimulus(code, corner.band, diff_ac=0.0)

    held = " ".join(f"v({node})={level:g}" for node in nodes)
    control = ["save " + " ".join(nodes), f"tran 10n {RECOVERY_STOP:g} 0 20n"]
    control += [f"let s{index} = v({node})" for index, node in enumerate(nodes)]
    control.append(f"wrdata {name}.txt " + " ".join(f"s{index}" for index in range(len(nodes))))
    run_deck(corner, name, fixture(corner, stimulus) + [f".ic {held}"], control)
    data = measure.read_wrdata(corner.workdir / f"{name}.txt")

    names = [f"s{index}" for index in range(len(nodes))]
    return settling_time(data, names, nodes, target, TOLERANCE, RECOVERY_STOP)


def cm(offsets_only=False):
    corner = corner_from_env(band_mhz=10)
    search = Search(corner, extra=injections())
    code = search.best()
    session = search.session
    session.set_pins(code, corner.band)
    measure.print_figure("code", code)
    levels, output = offsets(session)
    for name, value in levels.items():
        measure.print_figure(f"{name}_offset_mv", 1e3 * value)
    measure.print_figure("offset_mv", measure.worst([abs(value) for value in levels.values()], "max") * 1e3)
    measure.print_figure("out_diff_offset_mv", 1e3 * output)
    if offsets_only:
        return
    for biquad in BIQUADS:
        measure.print_figure(f"{biquad}_loop_gain", loop_gain(session, biquad))
    target = session.operating_point({f"s{index}": f"v({node})" for index, node in enumerate(HELD)})
    measure.print_figure("rail_low_recovery_us", recovery(corner, code, target, 0.0, "cm_rail_low") * 1e6)
    measure.print_figure("rail_high_recovery_us", recovery(corner, code, target, corner.vdd, "cm_rail_high") * 1e6)


if __name__ == "__main__":
    main_guard(lambda: cm(offsets_only=sys.argv[1:] == ["offsets"]))
