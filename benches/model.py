#!/usr/bin/env python3
"""model: the transconductor model, fitted at every code, and its filter against the transistors'."""
import math
import sys

from nicaf_bench import CODES, BenchError, Search, Stimulus, corner_from_env, fixture, main_guard, run_deck
from nicaf_model import CELLS, OSDI, ModelSearch, fit_all
import measure

NAMES = {"nicaf_gm": "unit", "nicaf_gm_in": "input", "nicaf_gmh": "half"}

# two-tone record: tones at 0.32 and 0.34 of the nominal cutoff, 100 mVpp differential each
TONES = (0.32, 0.34)
TONE_AMPLITUDE = 0.05
SETTLE_CUTOFFS = 20          # settling time, in periods of the nominal cutoff
RECORD_PERIODS = 2           # periods of the tone spacing that the spectrum spans
STEPS_PER_PERIOD = 128       # of the upper tone


def print_fit(fits):
    """Copy error over every cell and code, and what the cells' own benches also measure."""
    copy_error = [100 * (1 - fit["alpha"]) for cell in CELLS for fit in fits[cell]]
    measure.print_figure("copy_error_pct", min(copy_error))
    measure.print_figure("copy_error_pct", max(copy_error))
    for cell in CELLS:
        name = NAMES[cell]
        a0 = [20 * math.log10(fit["gm"] * (1 + fit["alpha"]) / fit["go"]) for fit in fits[cell]]
        measure.print_figure(f"{name}_a0_min_db", min(a0))
        measure.print_figure(f"{name}_copy_pole_min_mhz", min(fit["pole_hz"] for fit in fits[cell]) / 1e6)
        measure.print_figure(f"{name}_gm_span", fits[cell][-1]["gm"] / fits[cell][0]["gm"])


def agreement():
    """Model against transistors at both ends of the code range and at the model's best code."""
    corner = corner_from_env()
    model = ModelSearch(corner, fit_all(corner))
    transistors = Search(corner)
    best = model.best()
    measure.print_figure("code", best)
    for code in sorted({0, best, CODES - 1}):
        model_fc, transistor_fc = model.cutoff(code), transistors.cutoff(code)
        measure.print_figure(f"model_fc_c{code:02d}_mhz", model_fc / 1e6)
        measure.print_figure(f"transistor_fc_c{code:02d}_mhz", transistor_fc / 1e6)
        measure.print_figure("fc_delta_pct", 100 * (model_fc - transistor_fc) / transistor_fc)


def sweep():
    """Cutoff of the model filter at all sixteen codes."""
    corner = corner_from_env()
    model = ModelSearch(corner, fit_all(corner))
    nominal = corner.nominal_hz
    for code in range(CODES):
        measure.print_figure(f"fc_c{code:02d}_mhz", model.cutoff(code) / 1e6)
    best = model.best()
    measure.print_figure("code", best)
    measure.print_figure("fc_error_pct", 100 * (model.cutoff(best) - nominal) / nominal)
    measure.print_figure("span", model.cutoff(CODES - 1) / model.cutoff(0))


def two_tone_run(corner, code, name, osdi=()):
    """IM3 of the filter in corner's netlist at code, two tones near a third of the nominal cutoff."""
    nominal = corner.nominal_hz
    f1, f2 = (ratio * nominal for ratio in TONES)
    spacing = f2 - f1
    stop = SETTLE_CUTOFFS / nominal + RECORD_PERIODS / spacing
    step = 1 / (STEPS_PER_PERIOD * f2)

    stimulus = Stimulus(code, corner.band, diff_ac=0.0,
                        wave_p=f"sin(0 {TONE_AMPLITUDE / 2:g} {f1:g})",
                        wave_n=f"sin(0 {-TONE_AMPLITUDE / 2:g} {f1:g})")
    lines = fixture(corner, stimulus)
    second = {"Rsp sp inp": ("Rsp sp2 inp", f"Vsp2 sp2 sp sin(0 {TONE_AMPLITUDE / 2:g} {f2:g})"),
              "Rsn sn inn": ("Rsn sn2 inn", f"Vsn2 sn2 sn sin(0 {-TONE_AMPLITUDE / 2:g} {f2:g})")}
    edited = []
    for line in lines:
        for old, (new, source) in second.items():
            if line.startswith(old):
                line = line.replace(old, new)
                edited.append(source)
        edited.append(line)
    if len(edited) != len(lines) + 2:
        raise BenchError("the fixture has no source resistors to put the second tone behind")

    control = ["save outp outn", f"tran {step:g} {stop:g} 0 {step:g}", "let out = v(outp) - v(outn)",
               f"wrdata {name}.txt out"]
    run_deck(corner, name, edited, control, osdi=osdi)
    data = measure.read_wrdata(corner.workdir / f"{name}.txt", ["time", "out"])
    freq, spectrum = measure.two_tone_spectrum(data["time"], data["out"], f1, f2, RECORD_PERIODS)
    rows = "\n".join(f"{f:.6e} {20 * math.log10(max(a, 1e-12)):.3f}" for f, a in zip(freq, spectrum) if f <= 4 * f2)
    (corner.workdir / f"{name}_spectrum.txt").write_text(f"frequency level_dbv\n{rows}\n")
    return f1, f2, measure.intermod_dbc(data["time"], data["out"], f1, f2, RECORD_PERIODS)


def two_tone():
    """IM3 of the model filter at its best code."""
    corner = corner_from_env()
    model = ModelSearch(corner, fit_all(corner))
    code = model.best()
    f1, f2, im3 = two_tone_run(model.corner_at(code), code, "two_tone", osdi=[OSDI])
    measure.print_figure("code", code)
    measure.print_figure("f1_mhz", f1 / 1e6)
    measure.print_figure("f2_mhz", f2 / 1e6)
    measure.print_figure("im3_dbc", im3)


def intermod():
    """The model's two-tone IM3 against the transistor filter's, at the model's best code."""
    corner = corner_from_env()
    model = ModelSearch(corner, fit_all(corner))
    code = model.best()
    _, _, model_im3 = two_tone_run(model.corner_at(code), code, "two_tone", osdi=[OSDI])
    _, _, transistor_im3 = two_tone_run(corner, code, "two_tone_transistors")
    measure.print_figure("code", code)
    measure.print_figure("model_im3_dbc", model_im3)
    measure.print_figure("transistor_im3_dbc", transistor_im3)
    measure.print_figure("im3_delta_db", model_im3 - transistor_im3)


def fit_only():
    print_fit(fit_all(corner_from_env(band_mhz=10)))


MODES = {"agreement": agreement, "fit": fit_only, "sweep": sweep, "two_tone": two_tone, "intermod": intermod}

if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in MODES:
        print(f"usage: model.py {'|'.join(MODES)}", file=sys.stderr)
        sys.exit(2)
    main_guard(MODES[mode])
