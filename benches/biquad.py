#!/usr/bin/env python3
"""biquad: one biquad alone, its rail set for the nominal pole, loaded by the next stage's input cell."""
import sys

from nicaf_bench import BenchError, SOURCE_OHMS, DeckSession, corner_from_env, main_guard, pin_source
import measure

# from far below the pole, so that the first point serves as DC
SWEEP = "dec 100 10k 100meg"

# The rail takes the place of the regulator's code: a bisection over vreg puts the pole
# on the range's nominal, and Q is read there.
VREG_LOW, VREG_HIGH = 0.55, 1.10
STEPS = 9

FIXTURE = """\
Vreg vreg 0 dc {vreg}

* trip point of a unit inverter, the cells' common mode
XMnr vm vm 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XMpr vm vm vreg vreg sg13_lv_pmos w=30u l=0.5u ng=6
Ecm cm 0 vm 0 1

* 100 ohm differential source
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp inp {source}
Rsn sn inn {source}
Xdut inp inn outp outn vreg 0 bank_a_en band_en {block}

* load behind the wiring between the blocks, its outputs held at the trip point
XCwp outp 0 cparasitic c={wire}
XCwn outn 0 cparasitic c={wire}
{load}
Elp lp 0 vm 0 1
Eln ln 0 vm 0 1
"""

# the next stage's input cell: bq2's unit cell after bq1, the follower's half cell after bq2
LOADS = {
    "nicaf_bq1": ("40f", "Xload outp outn lp ln lyp lyn vreg 0 nicaf_gm\nXClyp lyp 0 cparasitic c=34f\n"
                         "XClyn lyn 0 cparasitic c=34f"),
    "nicaf_bq2": ("40f", "Xload outp outn lp ln vreg 0 nicaf_gmh"),
}


def block(corner, name):
    wire, load = LOADS[name]
    lines = [
        f"* {name} block bench, {corner.name}, {corner.band_mhz} MHz range",
        f".include {corner.header}",
        f".include {corner.netlist}",
    ]
    lines += pin_source("bank_a", "bank_a_en", (corner.band_mhz != 20) * corner.vdd)
    lines += pin_source("bank_b", "band_en", (corner.band_mhz == 5) * corner.vdd)
    lines += FIXTURE.format(vreg=f"{VREG_LOW:.5f}", source=f"{SOURCE_OHMS:g}", block=name, wire=wire,
                            load=load).splitlines()
    return DeckSession(corner, "biquad", lines)


def pole(session, vreg, name):
    session.alter("vreg", dc=round(vreg, 5))
    data = session.ac(name, SWEEP, {"h1": "v(outp) - v(outn)"})
    return measure.biquad_pole(data["frequency"], data["h1"])


def biquad():
    if len(sys.argv) != 2 or sys.argv[1] not in LOADS:
        raise BenchError(f"usage: biquad.py {'|'.join(LOADS)}")
    corner = corner_from_env()
    session = block(corner, sys.argv[1])
    target = corner.nominal_hz
    low, high = VREG_LOW, min(VREG_HIGH, corner.vdd - 0.05)
    f_low, _ = pole(session, low, "pole_low")
    f_high, _ = pole(session, high, "pole_high")
    if not f_low < target < f_high:
        raise BenchError(f"the pole spans {f_low / 1e6:.3g} to {f_high / 1e6:.3g} MHz over vreg "
                         f"{low:.2f} to {high:.2f} V, which misses {target / 1e6:g} MHz")
    for step in range(STEPS):
        middle = (low + high) / 2
        f0, _ = pole(session, middle, f"pole_step{step}")
        if f0 < target:
            low = middle
        else:
            high = middle
    vreg = (low + high) / 2
    f0, q = pole(session, vreg, "pole_ac")

    measure.print_figure("vreg_v", vreg)
    measure.print_figure("f0_mhz", f0 / 1e6)
    measure.print_figure("f0_error_pct", 100 * (f0 / target - 1))
    measure.print_figure("q", q)


if __name__ == "__main__":
    main_guard(biquad)
