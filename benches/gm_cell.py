#!/usr/bin/env python3
"""gm, gm_in: one transconductor cell alone at the corner's best code, with the real regulator and decoder."""
import sys

from nicaf_bench import BenchError, Search, cell_bench_head, corner_from_env, main_guard, printed_values, run_deck
import measure

FIGURES = ["idd_cell_ua", "vreg_v", "gm_ms", "copy_error_pct", "f_yp_mhz", "cm_ratio_pct", "cm_ratio_10m_pct",
           "conversion_pct", "a0_db"]

CELL = """\
* inputs and outputs held at the trip point
Ecm cm 0 vm 0 1
Vdp inp cm dc 0 ac 0.5
Vdn inn cm dc 0 ac -0.5
Eout om 0 vm 0 1
Vop outp om dc 0 ac 0
Von outn om 0
Vrail vreg vcell 0
Xdut inp inn outp outn yp yn vcell 0 {cell}
XCyp yp 0 cparasitic c={copy_load}
XCyn yn 0 cparasitic c={copy_load}
"""

CONTROL = """\
op
let idd_cell_ua = i(vrail)*1e6
let vreg_v = v(vreg)
print idd_cell_ua vreg_v

* differential drive
ac dec 20 100k 2g
let gm_diff = abs(i(von) - i(vop))/2
let ycopy = abs(v(yp)/v(inp))
meas ac gm_s find gm_diff at=100k
meas ac alpha find ycopy at=100k
let yrel = ycopy/alpha
meas ac f_yp when yrel=0.707 fall=1
let gm_ms = gm_s*1e3
let copy_error_pct = (1 - alpha)*100
let f_yp_mhz = f_yp/1e6
print gm_ms copy_error_pct f_yp_mhz
set gm_value = "$&gm_s"

* common-mode drive
alter vdp ac = 1
alter vdn ac = 1
ac dec 20 100k 2g
let gcm = abs(i(vop))
meas ac gcm_s find gcm at=100k
meas ac gcm_10m_s find gcm at=10meg
let cm_ratio_pct = 100*gcm_s/$gm_value
let cm_ratio_10m_pct = 100*gcm_10m_s/$gm_value
let gconv = abs(i(vop) - i(von))/2
meas ac gconv_s find gconv at=1meg
let conversion_pct = 100*gconv_s/$gm_value
print cm_ratio_pct cm_ratio_10m_pct conversion_pct

* output conductance, one side
alter vdp ac = 0
alter vdn ac = 0
alter vop ac = 1
ac dec 20 100k 1meg
let gout = abs(i(vop))
meas ac gout_s find gout at=100k
let a0_db = 20*log10(2*$gm_value/gout_s)
print a0_db
"""


# wire load of each copy node, which the cell leaves to its user: the extracted figure of
# the cells drawn in bq1
CELLS = {"nicaf_gm": "34f", "nicaf_gm_in": "190f"}


def gm_cell(cell):
    if cell not in CELLS:
        raise BenchError(f"no cell bench for {cell!r}, only for {', '.join(CELLS)}")
    corner = corner_from_env(band_mhz=10)
    code = Search(corner).best()
    lines = cell_bench_head(corner, f"* {cell} block bench, {corner.name}, code {code}", code)
    lines += CELL.format(cell=cell, copy_load=CELLS[cell]).splitlines()
    log = run_deck(corner, cell, lines, CONTROL.splitlines())
    values = printed_values(log, FIGURES, cell)
    measure.print_figure("code", code)
    for name in FIGURES:
        measure.print_figure(name, values[name])


if __name__ == "__main__":
    main_guard(lambda: gm_cell(sys.argv[1] if len(sys.argv) == 2 else ""))
