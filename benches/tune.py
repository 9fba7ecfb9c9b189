#!/usr/bin/env python3
"""tune: best code for the range, then cutoff, attenuation, DC gain and passband."""
from nicaf_bench import CODES, MID_CODE, BenchError, Search, corner_from_env, main_guard
import measure

# bank switches by the plate node that each switches, with their gate and that plate capacitance
BANK_B = {
    "bq1_s1": ("nicaf_bq1", "xbq1", "b1p", "band_en", 15.7e-12),
    "bq1_s2": ("nicaf_bq1", "xbq1", "b2p", "band_en", 53.5e-12),
    "bq2_s1": ("nicaf_bq2", "xbq2", "b1p", "band_en", 37.9e-12),
    "bq2_s2": ("nicaf_bq2", "xbq2", "b2p", "band_en", 22.2e-12),
}
BANK_A = {
    "bq1_a1": ("nicaf_bq1", "xbq1", "a1p", "bank_a_en", 7.85e-12),
    "bq1_a2": ("nicaf_bq1", "xbq1", "a2p", "bank_a_en", 6.95e-12),
    "bq2_a1": ("nicaf_bq2", "xbq2", "a1p", "bank_a_en", 4.8e-12),
    "bq2_a2": ("nicaf_bq2", "xbq2", "a2p", "bank_a_en", 2.8e-12),
}


def switch_instances(netlist, subckt, plate, gate_net):
    """NMOS instances of a subcircuit with a drain or source on the plate node and the gate on gate_net.

    An extracted block has its devices renumbered and may split a switch into
    several, so they are found by their nodes rather than by name.
    """
    names, inside = [], False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and "sg13_lv_nmos" in words[1:7]:
            drain, gate, source = words[1:4]
            if gate == gate_net and plate in (drain, source):
                names.append(words[0].lower())
    if not names:
        raise BenchError(f"no switch on {plate} in {subckt} of {netlist}")
    return names


def switch_ronc_ns(search, code, switches):
    """Largest Ron C of a bank's switches in the present range, from the operating point."""
    corner = search.corner
    quantities = {}
    for name, (subckt, instance, plate, gate, _) in switches.items():
        devices = switch_instances(corner.netlist, subckt, plate, gate)
        conductance = " + ".join(f"@n.xdut.{instance}.{device}.nsg13_lv_nmos[gds]" for device in devices)
        quantities[name] = f"1/({conductance})"
    search.session.set_pins(code, corner.band)
    resistance = search.session.operating_point(quantities)
    return measure.worst([resistance[name] * switches[name][4] for name in switches], "max") * 1e9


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

    # bank B is in only for 5 MHz, bank A for 5 and 10 MHz
    if corner.band_mhz == 5:
        measure.print_figure("bank_ronc_ns", switch_ronc_ns(search, code, BANK_B))
    if corner.band_mhz == 10:
        measure.print_figure("bank_a_ronc_ns", switch_ronc_ns(search, code, BANK_A))

if __name__ == "__main__":
    main_guard(tune)
