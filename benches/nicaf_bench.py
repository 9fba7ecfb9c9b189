"""Testbench fixture for the whole filter: deck writing, ngspice runs and the code search."""
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from session import Session, SessionError, fatal_lines  # noqa: E402

CODES = 16
MID_CODE = 8
SOURCE_OHMS = 50.0          # each side of the 100 ohm differential source
LOAD_FARADS = 1e-12         # ADC sampling load on each output
PIN_OHMS = 1e3              # CMOS driver behind each code and range pin
EDGE = 1e-9                 # pin edges in transients
SWEEP = "dec 40 10k 100meg"

# band0 and band1 for each range
RANGE_PINS = {10: (0, 0), 5: (1, 0), 20: (0, 1)}


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    iref: float
    band_mhz: int
    name: str = "tt"

    @property
    def band(self):
        return RANGE_PINS[self.band_mhz]

    @property
    def nominal_hz(self):
        return self.band_mhz * 1e6


def corner_from_env(band_mhz=None):
    """Read the corner that the sign-off tool hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        iref = float(os.environ["SIGNOFF_IREF"])
    except KeyError as missing:
        raise BenchError(f"the sign-off environment has no {missing}") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    if band_mhz is None:
        band_mhz = int(float(os.environ.get("SIGNOFF_BAND_MHZ", "10")))
    if band_mhz not in RANGE_PINS:
        raise BenchError(f"band_mhz must be one of {sorted(RANGE_PINS)}, got {band_mhz}")
    return Corner(header, netlist, workdir, vdd, iref, band_mhz,
                  os.environ.get("SIGNOFF_CORNER", "tt"))


def code_bits(code):
    if not 0 <= code < CODES:
        raise BenchError(f"code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(4)]


@dataclass
class Stimulus:
    """What drives the filter: code, range pins, input, supply."""
    code: int
    band: tuple
    diff_ac: float = 1.0
    cm_ac: float = 0.0
    diff_dc: float = 0.0
    wave_p: str = ""
    wave_n: str = ""
    supply: str = ""
    pins: dict = field(default_factory=dict)


def pin_source(name, node, level, wave=""):
    if wave:
        return [f"V{name} {node}_drv 0 {wave}", f"R{name} {node}_drv {node} {PIN_OHMS:g}"]
    return [f"V{name} {node}_drv 0 dc {level:g}", f"R{name} {node}_drv {node} {PIN_OHMS:g}"]


def pin_wave(levels, vdd, ramp=None):
    """PWL for a pin that steps through (time, bit) pairs with real edges.

    With a ramp, the pin starts at 0 V and rises with the supply to its first level.
    """
    points = [(0.0, 0.0), (ramp, levels[0][1] * vdd)] if ramp else [(0.0, levels[0][1] * vdd)]
    for time, bit in levels[1:]:
        points += [(time, points[-1][1]), (time + EDGE, bit * vdd)]
    return "pwl(" + " ".join(f"{time:g} {level:g}" for time, level in points) + ")"


def iref_mirror(current):
    """The iref pin fed from a PMOS mirror on vdd, as a bias block would feed it."""
    # The reference sink fades out below 30 mV so that it cannot pull its node
    # under ground while the supply is still low, and the pin can never rise
    # above vdd during a ramp.
    return [
        f"Birefset irefd 0 i = {current:g}*tanh(v(irefd)/0.03)",
        "XMirefd irefd irefd vdd vdd sg13_lv_pmos w=20u l=4u ng=4",
        "XMirefo iref irefd vdd vdd sg13_lv_pmos w=20u l=4u ng=4",
    ]


CELL_SUPPLY = """\
Xctrl code0 code1 code2 code3 band0 band1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 band_en bank_a_en
+ vdd 0 nicaf_ctrl
Xreg vdd 0 iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vreg vcm nicaf_reg

* trip point reference, a unit inverter tied in to out
XMnr vm vm 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XMpr vm vm vreg vreg sg13_lv_pmos w=30u l=0.5u ng=6
"""


def cell_bench_head(corner, title, code):
    """Head of a one-cell block bench: the real decoder and regulator at a code, and a trip-point reference."""
    lines = [title, f".include {corner.header}", f".include {corner.netlist}", f"Vdd vdd 0 dc {corner.vdd:g}"]
    lines += iref_mirror(corner.iref)
    for bit, level in enumerate(code_bits(code)):
        lines += pin_source(f"code{bit}", f"code{bit}", level * corner.vdd)
    lines += pin_source("band0", "band0", 0.0) + pin_source("band1", "band1", 0.0)
    return lines + CELL_SUPPLY.splitlines() + [""]


def fixture(corner, stimulus, extra=()):
    """Deck lines around the top cell: supplies, references, pins, source and load."""
    vdd = corner.vdd
    lines = [
        f"* nicaf testbench, {corner.name}, {corner.band_mhz} MHz range",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'cells' / 'nicaf.sp'}",
        stimulus.supply or f"Vdd vdd 0 dc {vdd:g}",
    ]
    lines += iref_mirror(corner.iref)

    bits = code_bits(stimulus.code)
    for bit in range(4):
        wave = stimulus.pins.get(f"code{bit}", "")
        lines += pin_source(f"code{bit}", f"code{bit}", bits[bit] * vdd, wave)
    for bit, level in enumerate(stimulus.band):
        lines += pin_source(f"band{bit}", f"band{bit}", level * vdd, stimulus.pins.get(f"band{bit}", ""))

    # 100 ohm differential source, common mode from the vcm pin
    half_dc = stimulus.diff_dc / 2
    lines += [
        f"Vsp sp vcmx dc {half_dc:g} ac {stimulus.diff_ac / 2:g} {stimulus.wave_p}",
        f"Vsn sn vcmx dc {-half_dc:g} ac {-stimulus.diff_ac / 2:g} {stimulus.wave_n}",
        f"Vcm vcmx vcm dc 0 ac {stimulus.cm_ac:g}",
        f"Rsp sp inp {SOURCE_OHMS:g}",
        f"Rsn sn inn {SOURCE_OHMS:g}",
        "Xdut inp inn outp outn vcm iref code0 code1 code2 code3 band0 band1 vdd 0 nicaf",
        f"Clp outp 0 {LOAD_FARADS:g}",
        f"Cln outn 0 {LOAD_FARADS:g}",
    ]
    lines += list(extra)
    return lines


def osdi_paths(extra=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    paths = [kit / name for name in ("psp103.osdi", "r3_cmc.osdi")] + [Path(path) for path in extra]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"compiled model {path} does not exist")
    return paths


def osdi_init(workdir, extra=()):
    (workdir / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi_paths(extra)))


def run_deck(corner, name, lines, control, osdi=()):
    """Write DECK.sp in the run folder, run ngspice once, and return its log."""
    workdir = corner.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    osdi_init(workdir, osdi)
    deck = workdir / f"{name}.sp"
    body = lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    body += control + [".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    fatal = fatal_lines(log.splitlines())
    if result.returncode != 0 or fatal:
        detail = fatal[0] if fatal else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed in {deck}: {detail}")
    return log


def printed_values(log, names, label):
    """Values that a deck printed as 'name = value'; every name must be there."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            found[parts[0].strip()] = float(parts[1])
    missing = sorted(set(names) - set(found))
    if missing:
        raise measure.MeasureError(f"{label}: no value printed for {missing}")
    return found


def operating_point(corner, name, lines, quantities):
    """Run an operating point and return each named expression's value."""
    control = ["op"]
    for quantity, expression in quantities.items():
        control += [f"let {quantity} = {expression}", f"print {quantity}"]
    return printed_values(run_deck(corner, name, lines, control), list(quantities), name)


def ac_response(corner, code, band, name, osdi=()):
    """Differential response from the source EMF to the outputs, in dB, from a deck of its own."""
    control = [
        f"ac {SWEEP}",
        "let h = db(abs(v(outp) - v(outn)))",
        f"wrdata {name}.txt h",
    ]
    run_deck(corner, name, fixture(corner, Stimulus(code, band)), control, osdi)
    data = measure.read_wrdata(corner.workdir / f"{name}.txt", ["frequency", "h"])
    return data["frequency"], data["h"]


class DeckSession:
    """A deck read once by ngspice, whose sources are then altered in place between analyses."""

    def __init__(self, corner, name, lines):
        self.corner = corner
        corner.workdir.mkdir(parents=True, exist_ok=True)
        deck = corner.workdir / f"{name}.sp"
        deck.write_text("\n".join(list(lines) + [".end"]) + "\n")
        try:
            self.session = Session(corner.workdir, deck, osdi_paths(), corner.workdir / f"{name}.log")
        except SessionError as error:
            raise BenchError(str(error)) from None
        # Straight to gmin stepping: from a cold start the plain Newton attempt on
        # this circuit fails every time and costs about a third of each operating point.
        self.run(["option noopiter"])

    def run(self, control):
        try:
            self.session.commands(control)
        except SessionError as error:
            raise BenchError(str(error)) from None
        return self.session.lines

    def alter(self, device, **values):
        self.run([f"alter {device} {name} = {value:g}" for name, value in values.items()])

    def ac(self, name, sweep, expressions):
        """An AC analysis written to NAME.txt: {column: expression}."""
        control = [f"ac {sweep}"] + [f"let {column} = {expression}" for column, expression in expressions.items()]
        self.run(control + [f"wrdata {name}.txt " + " ".join(expressions)])
        return measure.read_wrdata(self.corner.workdir / f"{name}.txt", ["frequency"] + list(expressions))

    def operating_point(self, quantities):
        """Operating point, and each named expression's value."""
        start = len(self.session.lines)
        control = ["op"]
        for quantity, expression in quantities.items():
            control += [f"let {quantity} = {expression}", f"print {quantity}"]
        lines = self.run(control)
        return printed_values("\n".join(lines[start:]), list(quantities), "operating point")


class FilterSession(DeckSession):
    """The whole filter's fixture in one session, with its code and band pins set per analysis."""

    def __init__(self, corner, name="filter", stimulus=None, extra=()):
        stimulus = stimulus or Stimulus(MID_CODE, corner.band)
        self.pins = {f"vcode{bit}": level * corner.vdd for bit, level in enumerate(code_bits(stimulus.code))}
        self.pins.update({f"vband{bit}": level * corner.vdd for bit, level in enumerate(stimulus.band)})
        super().__init__(corner, name, fixture(corner, stimulus, extra))

    def set_pins(self, code, band):
        levels = {f"vcode{bit}": level * self.corner.vdd for bit, level in enumerate(code_bits(code))}
        levels.update({f"vband{bit}": level * self.corner.vdd for bit, level in enumerate(band)})
        self.run([f"alter {pin} dc = {level:g}" for pin, level in levels.items() if self.pins[pin] != level])
        self.pins = levels


class Search:
    """Bisection over the monotonic code for the cutoff nearest the range's nominal.

    Every code is tried in one ngspice session, so a mismatch sample keeps its draw,
    and the session stays open for the bench's own analyses at the code it finds.
    """

    deck_prefix = "ac"

    def __init__(self, corner, session=None, extra=()):
        self.corner = corner
        self.cache = {}
        self._session = session
        self.extra = extra

    @property
    def session(self):
        if self._session is None:
            self._session = FilterSession(self.corner, "search", extra=self.extra)
        return self._session

    def sweep(self, code, name, sweep):
        self.session.set_pins(code, self.corner.band)
        data = self.session.ac(name, sweep, {"h": "db(abs(v(outp) - v(outn)))"})
        return data["frequency"], data["h"]

    def response(self, code):
        if code not in self.cache:
            freq, mag = self.sweep(code, f"{self.deck_prefix}_r{self.corner.band_mhz}_c{code:02d}", SWEEP)
            self.cache[code] = (freq, mag, measure.cutoff_hz(freq, mag))
        return self.cache[code]

    def cutoff(self, code):
        return self.response(code)[2]

    def below_target(self, code):
        """Whether the cutoff at code lies below the nominal, from the gain there and at DC alone."""
        if code in self.cache:
            return self.cutoff(code) < self.corner.nominal_hz
        # the first point of the search sweep serves as DC for the -3 dB level
        low = measure.spice_number(SWEEP.split()[2])
        name = f"{self.deck_prefix}_r{self.corner.band_mhz}_c{code:02d}_points"
        # ngspice drops the end point of a two-point linear sweep, so it takes three
        freq, mag = self.sweep(code, name, f"lin 3 {low:g} {self.corner.nominal_hz:g}")
        if len(freq) != 3 or not math.isclose(freq[-1], self.corner.nominal_hz, rel_tol=1e-9):
            raise BenchError(f"the three-point sweep of {name} gave {list(freq)}")
        return mag[-1] < mag[0] - 3.0

    def best(self):
        target = self.corner.nominal_hz
        low, high = 0, CODES - 1
        while high - low > 1:
            middle = (low + high) // 2
            if self.below_target(middle):
                low = middle
            else:
                high = middle
        errors = {code: abs(self.cutoff(code) - target) for code in (low, high)}
        return min(errors, key=errors.get)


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
    "bq2_a1": ("nicaf_bq2", "xbq2", "a1p", "bank_a_en", 4.9e-12),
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


class DeckSearch(Search):
    """The same bisection with a deck of its own for each code, for netlists that change with the code."""

    osdi = ()

    def corner_at(self, code):
        return self.corner

    def sweep(self, code, name, sweep):
        return ac_response(self.corner_at(code), code, self.corner.band, name, self.osdi)

    def below_target(self, code):
        return self.cutoff(code) < self.corner.nominal_hz


def main_guard(function):
    """Run a bench body; any failure prints why and exits non-zero."""
    try:
        function()
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def settling_time(data, names, labels, targets, tolerance, stop):
    """Latest time at which a node comes to stay within tolerance of its target."""
    # A node that a latched loop or a dead bias holds away from its target never
    # settles, however still it is, so it is given the whole run.
    times = []
    for name, label in zip(names, labels):
        settled = measure.settle_time(data["time"], data[name], targets[name], tolerance)
        if settled is None:
            print(f"{label} ends at {data[name][-1]:.4f} V, not at its operating point {targets[name]:.4f} V",
                  file=sys.stderr)
            settled = stop
        times.append(settled)
    return measure.worst(times, "max")


RAMP = 1e-6


def supply_ramp(corner, stimulus, ramp=RAMP):
    """Power up from 0 V: the supply and every CMOS pin ramp together."""
    vdd = corner.vdd
    stimulus.supply = f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd:g})"
    bits = code_bits(stimulus.code) + list(stimulus.band)
    names = [f"code{bit}" for bit in range(4)] + ["band0", "band1"]
    for name, bit in zip(names, bits):
        if name not in stimulus.pins:
            stimulus.pins[name] = f"pwl(0 0 {ramp:g} {bit * vdd:g})"
    return stimulus
