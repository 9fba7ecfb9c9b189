#!/usr/bin/env python3
"""Extracted parasitic capacitance of bq1's filter nodes, and its p/n imbalance."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

PAIRS = [("n1p", "n1n"), ("outp", "outn"), ("inp", "inn")]


def main(netlist):
    nets = [net for pair in PAIRS for net in pair]
    try:
        totals = measure.net_capacitance(netlist, nets)
    except measure.MeasureError as error:
        raise SystemExit(f"wiring: {error}") from None
    for p_net, n_net in PAIRS:
        p_ff, n_ff = totals[p_net] * 1e15, totals[n_net] * 1e15
        imbalance = 200 * (p_ff - n_ff) / (p_ff + n_ff)
        print(f"{p_net} {p_ff:.1f} fF, {n_net} {n_ff:.1f} fF, imbalance {imbalance:+.2f} %")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/nicaf_bq1.spice")
