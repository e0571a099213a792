"""Sizing of the cross-coupled npn13G2 VCO around the tank, and its schematics."""

import dataclasses
import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice, spiral, stamp, tank
from .stack import read as read_stack

IREF = 50e-6
CLOAD = 100e-15
SPAN = (4.40e9, 6.05e9)
CODES = (0, 8, 15)
CORNER_NAMES = ("tt", "slow_hot", "fast_cold")

# rows that the sizing predicts, with the side of the limit that it needs
ROWS = {
    "f_low": "max", "f_high": "min", "core_current": "max", "swing": "min",
    "vce_peak": "max", "vcb_peak": "max", "veb_peak": "max", "lv_stress": "max",
    "startup": "max", "pushing": "max",
}

# Margin on the swing row, and the pair's least small-signal loop gain. The margin also pays
# for the wiring resistance of the nets other than the tank's (the bases, the tail and vss),
# which the sizing does not model; with 1.10 the joined netlist swung 8 % under the sizing's
# prediction at slow_hot code 15.
SWING_MARGIN = 1.18
LOOP_GAIN = 1.4

GRID = 0.005
# bit 3's bias resistors are an eighth as long as bit 0's, which is kept on eight grid steps
PULL_GRID = 8 * GRID

# the bank's bias: its time constant at tt, and the least off-state Q at BANK_FREQ. The units
# grow to tune out the bank's wiring, and 4.3 ns keeps bit 2 above BANK_Q at fast_cold then
BANK_TAU = 4.3e-9
BANK_Q = 35
BANK_FREQ = 5e9


class SizingError(Exception):
    pass


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 3)


@dataclasses.dataclass
class Params:
    pair_nx: int = 2
    couple_side: float = 14.0
    rb_width: float = 0.5
    rb_length: float = 9.6
    drop_width: float = 1.0
    drop_length: float = 12.0
    bias_width: float = 0.625
    limit_width: float = 1.0
    limit_length: float = 2.0
    unit_width: float = 5.0
    pmos_width: float = 64.0
    pmos_length: float = 1.0
    copy_width: float = 5.0
    copy_length: float = 4.0
    mirror_length: float = 0.5
    decap_side: float = 20.0
    off_decap_side: float = 20.0
    tail_cap_side: float = 30.0
    replica_nx: int = 1
    follower_width: float = 2.0
    pulldown_units: int = 8
    tail_units: tuple = (40, 10, 20)
    tail_switch_width: tuple = (80.0, 160.0)
    tail_switch_fingers: tuple = (8, 16)
    off_width: float = 3.0
    replica_width: float = 20.0
    off_follower_ratio: int = 4
    off_sink_units: int = 2
    pull_up_width: float = 2.0
    pull_down_width: float = 0.5
    off_length: float = 2.0
    buffer_nx: int = 1
    buffer_units: int = 80
    buffer_unit_width: float = 1.0
    buffer_length: float = 0.2
    buffer_ref_units: int = 4
    buffer_res_width: float = 0.5
    buffer_res_length: float = 25.0
    fixed_side: float = 19.0
    unit_side: float = 8.0
    switch_width: float = 60.0
    switch_fingers: int = 4
    pull_width: float = 0.5
    pull_length: float = 44.0
    iref: float = IREF

    def tail_current(self, code):
        units = self.tail_units[0]
        units += self.tail_units[1] * ((code >> 2) & 1) + self.tail_units[2] * ((code >> 3) & 1)
        return units * self.iref


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


# specification
def read_limits(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a limits file ({error})") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    limits = {}
    for name, side in ROWS.items():
        row = rows.get(name)
        if row is None or side not in row:
            raise SizingError(f"{path} has no row {name} with a {side} limit")
        try:
            limits[name] = float(row[side])
        except (TypeError, ValueError):
            raise SizingError(f"{path}: row {name} has {side} = {row[side]!r}, not a number") \
                from None
    corners = {corner.get("name"): corner for corner in data.get("corner", [])}
    missing = [name for name in CORNER_NAMES if name not in corners]
    if missing:
        raise SizingError(f"{path} has no corner {', '.join(missing)}")
    return limits, corners


def corner_header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner.get("process", "tt")
    spread = {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    lines = [f"* {corner['name']}",
             f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
             f".lib {models / 'cornerMOShv.lib'} mos_{process}",
             f".lib {models / 'cornerRES.lib'} res_{spread['res']}",
             f".lib {models / 'cornerCAP.lib'} cap_{spread['cap']}",
             f".lib {models / 'cornerHBT.lib'} hbt_{spread['hbt']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines)


# netlists
def core_netlist(p, header, supply=None, bank=None, series=None):
    """bank, (across, to ground) in F for one unit, adds the layout's wiring of the bank's inner
    nodes, and series, (la side, lb side) in ohm, the wiring's resistance in series with the
    tank's capacitors, for the sizing's own runs only."""
    context = dict(header=header, p=p, um=um, bank=bank, series=series)
    if supply:
        context["supply"] = supply
    return spice.render("vco_core.spice.j2", **context)


def vco_netlist(header):
    return spice.render("vco.spice.j2", header=header)


class Simulator(spice.Simulator):
    """Operating point, .ac and transient decks of vco_core with the tank's model."""

    def __init__(self, folder, tank_params, corners, feed=0.0, wiring=0.0, bank=(0.0, 0.0),
                 series=(0.0, 0.0)):
        if feed < 0:
            raise SizingError(f"feed loop inductance {feed!r} H is negative")
        if wiring < 0 or min(bank) < 0:
            raise SizingError(f"wiring capacitance {wiring!r} F or {bank!r} F is negative")
        if min(series) < 0:
            raise SizingError(f"series resistance {series!r} ohm is negative")
        super().__init__(folder)
        self.tank_params = tank_params
        self.feed = feed
        self.wiring = wiring
        self.bank = bank if max(bank) > 0 else None
        self.series = tuple(series) if max(series) > 0 else None
        self.corners = corners
        layer_stack = read_stack()
        g, freq = tank.read_params(tank_params)
        model = spiral.model(g, layer_stack, spiral.CORNERS["tt"], freq)
        self.tank = spice.write_tank_views(model, layer_stack, self.folder / "tank",
                                           "tank views for the sizing")

    def twin(self, folder):
        """A simulator of the same tank and parasitics in a folder of its own, for runs that go
        on beside this one's."""
        return Simulator(folder, self.tank_params, dict(self.corners), self.feed,
                         self.wiring, self.bank or (0.0, 0.0), self.series or (0.0, 0.0))

    def _deck(self, p, corner, code, enable, analysis, probe="Iac la lb dc 0 ac 1", split=None):
        bits = [(code >> k) & 1 for k in range(4)]
        tank_a, tank_b = ("fa", "fb") if self.feed > 0 else ("la", "lb")
        lines = [corner_header(self.corners[corner])]
        lines += [f".include {path.resolve()}" for path in self.tank.values()]
        core = self.folder / ("vco_core_split.spice" if split else "vco_core.spice")
        lines.append(f".include {core.resolve()}")
        if split:
            lines += [f"V{name} {name} 0 {{vdd+{step!r}}}" for name, step in split.items()]
            pair, bank, buffer = SPLIT
            lines += [f"Ven en 0 {{(vdd+{split[pair]!r})*{enable}}}", f"Iref 0 iref {p.iref!r}"]
            lines += [f"Vb{k} b{k} 0 {{(vdd+{split[bank]!r})*{bit}}}" for k, bit in enumerate(bits)]
            lines.append(f"Xcore la lb {pair} {bank} {buffer} 0 en iref b0 b1 b2 b3 outp outn vco_core")
            lines.append(f"Xl {tank_a} {pair} {tank_b} 0 spiral")
        else:
            lines += ["Vdd vdd 0 {vdd}", f"Ven en 0 {{vdd*{enable}}}", f"Iref 0 iref {p.iref!r}"]
            lines += [f"Vb{k} b{k} 0 {{vdd*{bit}}}" for k, bit in enumerate(bits)]
            lines += ["Xcore la lb vdd 0 en iref b0 b1 b2 b3 outp outn vco_core",
                      f"Xl {tank_a} vdd {tank_b} 0 spiral"]
        # the feed lines' loop inductance, half in each lead (none until they are drawn)
        if self.feed > 0:
            lines += [f"Lfa la fa {self.feed / 2!r}", f"Lfb lb fb {self.feed / 2!r}"]

        # the extracted wiring of la and lb, as one capacitor across the tank
        if self.wiring > 0:
            lines.append(f"Cwire la lb {self.wiring!r}")
        lines += [f"Cp outp 0 {CLOAD!r}", f"Cn outn 0 {CLOAD!r}", probe,
                  ".control", analysis, ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, p, corner, code, enable, analysis, names, probe="Iac la lb dc 0 ac 1", split=None):
        (self.folder / "vco_core.spice").write_text(core_netlist(p, "* vco_core under sizing",
                                                                 bank=self.bank,
                                                                 series=self.series))
        if split:
            supply = dict(zip(("pair", "bank", "buffer"), SPLIT))
            (self.folder / "vco_core_split.spice").write_text(
                core_netlist(p, "* vco_core with a supply for each part", supply, self.bank,
                             self.series))
        return self.run_deck(self._deck(p, corner, code, enable, analysis, probe, split), names)

    def resonance(self, p, corner, code):
        """Small-signal resonance with the pair biased: Im(Y) = 0 between the collectors."""
        tail = " + ".join(f"@n.xcore.xmt{k}.nsg13_lv_nmos[ids]" for k in (0, 2, 3))
        gds = " + ".join(f"@n.xcore.xmt{k}.nsg13_lv_nmos[gds]" for k in (0, 2, 3))
        analysis = f"""op
let itail = {tail}
let gtail = {gds}
let ibuf = @q.xcore.xqb1.qnpn13g2[ic] + @q.xcore.xqb2.qnpn13g2[ic] + abs(@n.xcore.xmpb.nsg13_lv_pmos[ids])
let idd = -i(vdd)
let vtail = v(xcore.tail)
let vbias = v(xcore.vbias)
let voff = v(xcore.voff)
let vout = v(outp)
print itail gtail ibuf idd vtail vbias voff vout
ac lin 1601 2e9 10e9
let y = -1/(v(la)-v(lb))
let b = imag(y)
let g = -real(y)
let gb = mag(v(outp)-v(outn))/mag(v(la)-v(lb))
let kb = mag(v(xcore.base1)-v(xcore.base2))/mag(v(la)-v(lb))
meas ac f0 when b=0 cross=1
meas ac gnet find g when b=0 cross=1
meas ac gbuf find gb when b=0 cross=1
meas ac kbase find kb when b=0 cross=1"""
        names = ["itail", "gtail", "ibuf", "idd", "vtail", "vbias", "voff", "vout",
                 "f0", "gnet", "gbuf", "kbase"]
        return self.run(p, corner, code, 1, analysis, names)

    def loss(self, p, corner, code, freq):
        """Conductance of the tank with the pair and the buffer off, at freq."""
        analysis = f"""ac lin 1 {freq!r} {freq!r}
let y = -1/(v(la)-v(lb))
let gloss = real(y)
print gloss"""
        return self.run(p, corner, code, 0, analysis, ["gloss"])["gloss"]


    def resonance_split(self, p, corner, code, split):
        """Small-signal resonance with each part's supply moved by its own step."""
        analysis = """op
ac lin 1601 2e9 10e9
let y = -1/(v(la)-v(lb))
let b = imag(y)
meas ac f0 when b=0 cross=1"""
        return self.run(p, corner, code, 1, analysis, ["f0"], split=split)["f0"]

    def oscillate(self, p, corner, code):
        """Frequency and tank swing of a transient from the operating point, let go from 10 mV
        across the tank, over 19 periods after 14 ns."""
        analysis = """tran 2p 20n 0 2p
let diff = v(la) - v(lb)
meas tran first when diff=0 rise=1 from=14n
meas tran last when diff=0 rise=20 from=14n
meas tran tank pp diff from=14n to=20n
let fosc = 19 / (last - first)
print fosc tank"""
        kick = ".ic v(la)={vdd+0.005} v(lb)={vdd-0.005}"
        return self.run(p, corner, code, 1, analysis, ["fosc", "tank"], probe=kick)

    def bank_cell(self, p, corner, bit, voff, freq=BANK_FREQ):
        """An off bank cell's own lines of the schematic with voff held: the time constant of
        its bias, R (Ci + Cn), from the pole at its inner nodes, and its Q at freq across the
        tank."""
        names = (f"XCA{bit}_", f"XCB{bit}_", f"XMSW{bit} ", f"XRBD{bit} ", f"XRBS{bit} ",
                 f"XMBI{bit} ", f"XMBJ{bit} ", f"XMBV{bit} ", f"XMBN{bit} ")
        core = core_netlist(p, "* bank cell")
        cell = [line for line in core.splitlines() if line.startswith(names)]
        if len(cell) != len(names) + 2 * (2 ** bit - 1):
            raise SizingError(f"the schematic's bank cell {bit} has {len(cell)} lines")
        lines = [corner_header(self.corners[corner]), *cell, "Vss vss 0 0", "Vdd vdd 0 {vdd}",
                 f"Vb b{bit} 0 0", f"Voff voff 0 {voff!r}"]
        pole = lines + ["Vla la 0 0", "Vlb lb 0 0", f"Ibd 0 bd{bit} dc 0 ac 1",
                        f"Ibs 0 bs{bit} dc 0 ac 1", ".control", "op", "ac dec 100 1e6 1e11",
                        f"let z = mag(v(bd{bit}))", "let low = z[0]",
                        "meas ac pole when z=low/sqrt(2) fall=1", "let tau = 1/(2*pi*pole)",
                        "print tau", ".endc", ".end", ""]
        across = lines + ["Vla la 0 dc 0 ac 0.5", "Elb lb 0 la 0 -1", ".control", "op",
                          f"ac lin 1 {freq!r} {freq!r}", "let y = -i(vla)/(2*v(la))",
                          "let q = imag(y)/real(y)", "print q", ".endc", ".end", ""]
        return dict(corner=corner, bit=bit, tau=self.run_deck("\n".join(pole), ["tau"])["tau"],
                    q=self.run_deck("\n".join(across), ["q"])["q"])

    def bias(self, p, corner):
        """The tail gate node: its capacitance, voltage, and the follower that drives it."""
        analysis = """op
let vng = v(xcore.ng)
let vnd = v(iref)
let ih = @n.xcore.xmh2.nsg13_lv_nmos[ids]
let gh = @n.xcore.xmh2.nsg13_lv_nmos[gm]
print vng vnd ih gh
ac lin 1 1e9 1e9
let cng = imag(1 / v(xcore.ng)) / (2 * pi * 1e9)
print cng"""
        return self.run(p, corner, 15, 1, analysis, ["vng", "vnd", "ih", "gh", "cng"],
                        probe="Ing 0 xcore.ng dc 0 ac 1")


# supplies of the parts for the pushing budget
SPLIT = ("vddq", "vddk", "vddo")
PUSH_STEP = 0.05
SWING_SPREAD = 0.1


# sizing
def with_areas(p, fixed_area, unit_area):
    """The bank at new capacitor areas, with the switches and the bias resistors scaled to keep
    R C of each unit."""
    unit_side = snap(math.sqrt(unit_area))
    scale = unit_side ** 2 / p.unit_side ** 2
    return dataclasses.replace(p, fixed_side=snap(math.sqrt(fixed_area)), unit_side=unit_side,
                               switch_width=snap(p.switch_width * scale),
                               pull_length=snap(p.pull_length / scale, PULL_GRID))


def bank_cells(sim, p, corner):
    voff = sim.resonance(p, corner, 0)["voff"]
    return [sim.bank_cell(p, corner, bit, voff) for bit in range(4)]


def bank_misses(cells):
    return [f"bank: bit {cell['bit']} has an off-state Q of {cell['q']:.2f} at "
            f"{BANK_FREQ / 1e9:g} GHz at {cell['corner']}" for cell in cells if cell["q"] < BANK_Q]


def size_bank_bias(sim, p):
    """The length of bit 0's bias resistors for BANK_TAU at tt; every other bit's is scaled
    as 1/Ci by the template, so the time constant is the same for every bit."""
    for _ in range(2):
        tau = bank_cells(sim, p, "tt")[0]["tau"]
        if not tau > 0:
            raise SizingError(f"the bank cell's bias has a time constant of {tau!r} s")
        p = dataclasses.replace(p, pull_length=snap(p.pull_length * BANK_TAU / tau, PULL_GRID))
    return p


def solve_bank(sim, p, span=SPAN, steps=6):
    """Fixed and unit capacitor areas that put codes 0 and 15 on the span at tt.

    The resonances are small-signal, so the chord method on (fixed area, unit area) with a
    Jacobian taken once by finite differences settles in a few steps."""
    low, high = span
    if not 0 < low < high:
        raise SizingError(f"the span {low / 1e9:g} to {high / 1e9:g} GHz is not a band")
    target = (1 / (2 * math.pi * high) ** 2, 1 / (2 * math.pi * low) ** 2)

    def measure(q):
        return [1 / (2 * math.pi * sim.resonance(q, "tt", code)["f0"]) ** 2 for code in (0, 15)]

    areas = [p.fixed_side ** 2, p.unit_side ** 2]
    now = measure(p)
    columns = []
    for index in range(2):
        step = list(areas)
        step[index] *= 1.2
        moved = measure(with_areas(p, *step))
        columns.append([(moved[row] - now[row]) / (step[index] - areas[index]) for row in range(2)])
    (a, c), (b, d) = columns
    determinant = a * d - b * c
    if determinant == 0:
        raise SizingError("the bank's areas do not move the band")

    for _ in range(steps):
        error = [target[row] - now[row] for row in range(2)]
        if max(abs(e / t) for e, t in zip(error, target)) < 2e-3:
            return p
        areas = [areas[0] + (d * error[0] - b * error[1]) / determinant,
                 areas[1] + (a * error[1] - c * error[0]) / determinant]
        if areas[0] <= 0 or areas[1] <= 0:
            f_top = 1 / (2 * math.pi * math.sqrt(now[0])) / 1e9
            raise SizingError(
                f"the bank cannot cover {low / 1e9:.2f} to {high / 1e9:.2f} GHz: it needs a "
                f"capacitance ratio of {target[1] / target[0]:.3f} and reaches "
                f"{now[1] / now[0]:.3f} with code 0 at {f_top:.2f} GHz")
        p = with_areas(p, *areas)
        now = measure(p)
    raise SizingError(f"the bank did not settle on {low / 1e9:.2f} to {high / 1e9:.2f} GHz "
                      f"in {steps} steps")


# the highest code of each tail group (b3 b2 = 00, 01, 10, 11): b0 and b1 lower the frequency,
# and Rp with it, while the tail current stays the group's
TAIL_CODES = (3, 7, 11, 15)


def size_tail(sim, p, limits):
    """Tail units for the swing row with its margin at slow_hot, at the worst code of each
    tail group.

    The predicted swing, (2/pi) I Rp at the tank with the tail current that the swing itself
    raises, scales with the units, so each code's units are scaled to the target. b2 and b3
    then add what their groups lack, and b3 what code 15 still lacks with both."""
    if not p.iref > 0:
        raise SizingError(f"iref = {p.iref!r} A: the reference current must be positive")
    target = limits["swing"] * SWING_MARGIN
    units = []
    for code in TAIL_CODES:
        swing = predict(sim, p, "slow_hot", code)["swing_mvpp"]
        if not swing > 0:
            raise SizingError(f"the predicted swing at slow_hot code {code} is {swing!r} mVpp")
        units.append(math.ceil(p.tail_current(code) / p.iref * target / swing))
    base = units[0]
    if base <= 0:
        raise SizingError(f"the tail at code {TAIL_CODES[0]} comes out at {base} units")
    second = max(0, units[1] - base)
    third = max(0, units[2] - base)
    third += max(0, units[3] - (base + second + third))
    return dataclasses.replace(p, tail_units=(base, second, third))


def loop_gain(sim, p, corner="slow_hot", code=15):
    resonance = sim.resonance(p, corner, code)
    loss = sim.loss(p, corner, code, resonance["f0"])
    return (resonance["gnet"] + loss) / loss


def predict(sim, p, corner, code):
    """The figures of the tune rows from closed-form formulas on the small-signal operating point."""
    vdd = float(sim.corners[corner]["vdd"])
    r = sim.resonance(p, corner, code)
    rp = 1 / sim.loss(p, corner, code, r["f0"])

    # the tail node rises with the base swing, so the tail current does too
    current = r["itail"]
    for _ in range(4):
        tank_peak = 2 / math.pi * current * rp
        base_peak = r["kbase"] * tank_peak / 2
        current = r["itail"] + r["gtail"] * 2 / math.pi * base_peak
    amplitude = tank_peak / 2
    vbe = r["vbias"] - r["vtail"]
    return dict(
        corner=corner, code=code, f_ghz=r["f0"] / 1e9, rp_ohm=rp, tail_ma=current * 1e3,
        tank_v=2 * tank_peak,
        swing_mvpp=2 * tank_peak * r["gbuf"] * 1e3,
        vce_peak_v=max(vdd + amplitude - r["vtail"] - base_peak, vdd - r["vout"] + amplitude),
        vcb_peak_v=vdd - r["vbias"] + amplitude + base_peak,
        veb_peak_v=2 * base_peak - vbe,
        lv_stress_v=max(vdd, r["voff"] + amplitude, r["vout"] + amplitude, r["vtail"] + base_peak),
        core_ma=(r["idd"] - r["ibuf"] + current - r["itail"]) * 1e3,
        buffer_ma=r["ibuf"] * 1e3)


def settling(sim, p, corner, fraction=0.9):
    """Time for the follower to slew the tail gates to fraction of their voltage after en.

    While it slews, iref lifts the follower's gate to about vdd, and its current follows the
    square law from its operating point."""
    b = sim.bias(p, corner)
    vdd = float(sim.corners[corner]["vdd"])
    overdrive = 2 * b["ih"] / b["gh"]
    threshold = b["vnd"] - b["vng"] - overdrive
    start = vdd - fraction / 2 * b["vng"]
    current = b["ih"] * ((start - threshold) / overdrive) ** 2
    if not (current > 0 and b["cng"] > 0):
        raise SizingError(f"the tail gates do not charge at {corner}: {b}")
    return dict(corner=corner, settle_ns=b["cng"] * fraction * b["vng"] / current * 1e9,
                gate_pf=b["cng"] * 1e12, slew_ma=current * 1e3)


def swing_term(sim, p, corner, code, step=PUSH_STEP, spread=SWING_SPREAD):
    """The swing's share of df/dVDD in MHz/V: the tank swing's change with vdd, from the
    closed-form prediction, times the frequency's change with the tank swing, from two
    transients with the tail current moved by spread each way."""
    swings = []
    for sign in (-1, 1):
        name = f"{corner}{sign * step:+g}"
        sim.corners[name] = dict(sim.corners[corner], name=name,
                                 vdd=float(sim.corners[corner]["vdd"]) + sign * step)
        swings.append(predict(sim, p, name, code)["tank_v"])
        del sim.corners[name]
    runs = [sim.oscillate(dataclasses.replace(p, iref=p.iref * (1 + sign * spread)), corner, code)
            for sign in (-1, 1)]
    moved = runs[1]["tank"] - runs[0]["tank"]
    if not moved > 0:
        raise SizingError(f"the tank swing at {corner} code {code} does not grow with the tail current")
    slope = (runs[1]["fosc"] - runs[0]["fosc"]) / moved
    return (swings[1] - swings[0]) / (2 * step) * slope / 1e6


def push_budgets(sim, p, cases, jobs=None):
    """push_budget for each (corner, code), as many at once as there are cores, each in a
    simulator of its own, in the order of cases whatever order they finish in."""
    twins = [sim.twin(sim.folder / f"push{index}") for index in range(len(cases))]
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        found = list(pool.map(lambda each: push_budget(each[0], p, *each[1]), zip(twins, cases)))
    sim.count += sum(twin.count for twin in twins)
    return found


def push_budget(sim, p, corner, code, step=PUSH_STEP):
    """df/dVDD in MHz/V: each part's supply moved alone in small signal, the swing's share, and
    their sum."""
    budget = {}
    for part, name in zip(("pair", "bank", "buffer"), SPLIT):
        ends = []
        for sign in (-1, 1):
            split = {other: 0.0 for other in SPLIT}
            split[name] = sign * step
            ends.append(sim.resonance_split(p, corner, code, split))
        budget[part] = (ends[1] - ends[0]) / (2 * step) / 1e6
    budget["swing"] = swing_term(sim, p, corner, code, step)
    budget["total"] = sum(budget.values())
    return dict(corner=corner, code=code, **budget)


CHECKS = [("swing", "swing_mvpp", "min"), ("core_current", "core_ma", "max"),
          ("vce_peak", "vce_peak_v", "max"), ("vcb_peak", "vcb_peak_v", "max"),
          ("veb_peak", "veb_peak_v", "max"), ("lv_stress", "lv_stress_v", "max")]


def row_misses(row, limits):
    missed = []
    for name, key, side in CHECKS:
        value, limit = row[key], limits[name]
        if (side == "min" and value < limit) or (side == "max" and value > limit):
            missed.append(name)
    return missed


def window(table, limits):
    """Each predicted figure against its row; returns the misses as text."""
    misses = []
    low = max(row["f_ghz"] for row in table if row["code"] == 15)
    high = min(row["f_ghz"] for row in table if row["code"] == 0)
    if low > limits["f_low"]:
        misses.append(f"f_low {low:.3f} GHz above {limits['f_low']:g}")
    if high < limits["f_high"]:
        misses.append(f"f_high {high:.3f} GHz below {limits['f_high']:g}")
    for row in table:
        for name, key, side in CHECKS:
            value, limit = row[key], limits[name]
            if (side == "min" and value < limit) or (side == "max" and value > limit):
                misses.append(f"{name} {value:.3f} against {limit:g} at {row['corner']} code {row['code']}")
    return misses


def size(limits_path, tank_params, folder, iref=IREF, span=SPAN, log=print, feed=0.0, wiring=0.0,
         bank=(0.0, 0.0), series=(0.0, 0.0)):
    limits, corners = read_limits(limits_path)
    if not iref > 0:
        raise SizingError(f"iref = {iref!r} A: the reference current must be positive")
    sim = Simulator(folder, tank_params, corners, feed, wiring, bank, series)
    p = Params(iref=iref)
    for nx in range(2, 9):
        p = dataclasses.replace(p, pair_nx=nx)
        p = solve_bank(sim, p, span)
        p = size_bank_bias(sim, p)
        # the tail's units move its node and so the current of a unit: size twice
        for _ in range(2):
            p = size_tail(sim, p, limits)
            p = solve_bank(sim, p, span)
        gain = loop_gain(sim, p)
        log(f"pair Nx {nx}: small-signal loop gain {gain:.2f} at slow_hot code 15")
        if gain >= LOOP_GAIN:
            break
    else:
        raise SizingError(f"no pair up to Nx 8 reaches a loop gain of {LOOP_GAIN} at slow_hot code 15")
    table = [predict(sim, p, corner, code) for corner in CORNER_NAMES for code in CODES]
    gains = [(corner, code, loop_gain(sim, p, corner, code))
             for corner in CORNER_NAMES for code in (0, 15)]
    log(report_gain(gains, sim.series))
    misses = window(table, limits)
    settle = [settling(sim, p, corner) for corner in CORNER_NAMES]
    cells = [cell for corner in CORNER_NAMES for cell in bank_cells(sim, p, corner)]
    log(report_bank(cells))
    misses += bank_misses(cells)
    push = push_budgets(sim, p, [(corner, code) for corner in CORNER_NAMES for code in CODES])
    for row in push:
        if abs(row["total"]) > limits["pushing"]:
            misses.append(f"pushing {row['total']:.1f} MHz/V against {limits['pushing']:g} "
                          f"at {row['corner']} code {row['code']}")
    for row in settle:
        if row["settle_ns"] > limits["startup"]:
            misses.append(f"startup: the bias alone takes {row['settle_ns']:.2f} ns at {row['corner']}")
    return p, (table, settle, push), misses, limits, sim.count


# reports and files
COLUMNS = [("corner", "{:<10}"), ("code", "{:>4}"), ("f_ghz", "{:>7.3f}"), ("rp_ohm", "{:>6.0f}"),
           ("tail_ma", "{:>6.2f}"), ("swing_mvpp", "{:>7.0f}"), ("vce_peak_v", "{:>6.3f}"),
           ("vcb_peak_v", "{:>6.3f}"), ("veb_peak_v", "{:>6.3f}"), ("lv_stress_v", "{:>6.3f}"),
           ("core_ma", "{:>6.2f}"), ("buffer_ma", "{:>6.2f}")]
HEADINGS = ["corner", "code", "f GHz", "Rp", "tail", "swing", "Vce", "Vcb", "Veb", "lv", "core", "buffer"]


def report_start(settle, push, limits):
    lines = [f"tail gates after en, to 90 % (row startup: at most {limits['startup']:g} ns to "
             "400 mVpp):"]
    for row in settle:
        lines.append(f"  {row['corner']:<10} {row['gate_pf']:6.2f} pF slewed by {row['slew_ma']:5.2f} mA: "
                     f"90 % in {row['settle_ns']:.2f} ns")
    lines.append(f"pushing budget, MHz/V (row: at most {limits['pushing']:g} in magnitude):")
    lines.append(f"  {'corner':<10} {'code':>4} {'pair':>7} {'bank':>7} {'buffer':>7} {'swing':>7} {'total':>7}")
    for row in push:
        lines.append(f"  {row['corner']:<10} {row['code']:>4} {row['pair']:7.1f} {row['bank']:7.1f} "
                     f"{row['buffer']:7.1f} {row['swing']:7.1f} {row['total']:7.1f}")
    return "\n".join(lines)


def report_gain(gains, series):
    wiring = (f"with {series[0] * 1e3:.1f} and {series[1] * 1e3:.1f} mohm of wiring in series with "
              f"la's and lb's capacitors" if series else "without the wiring's series resistance")
    lines = [f"small-signal loop gain, {wiring}:"]
    lines += [f"  {corner:<10} code {code:>2}: {gain:.2f}" for corner, code, gain in gains]
    return "\n".join(lines)


def report_bank(cells):
    lines = [f"bank bias of an off cell: R (Ci + Cn) in ns, and Q at {BANK_FREQ / 1e9:g} GHz "
             f"(at least {BANK_Q:g}):", f"  {'corner':<10} {'bit':>3} {'ns':>6} {'Q':>6}"]
    for cell in cells:
        lines.append(f"  {cell['corner']:<10} {cell['bit']:>3} {cell['tau'] * 1e9:6.2f} {cell['q']:6.1f}")
    return "\n".join(lines)


def report(table, limits):
    widths = [len(fmt.format(table[0][key])) for key, fmt in COLUMNS]
    lines = ["  ".join(f"{head:>{width}}" if index > 1 else f"{head:<{width}}"
                       for index, (head, width) in enumerate(zip(HEADINGS, widths)))]
    lines[0] += "  rows"
    for row in table:
        missed = row_misses(row, limits)
        lines.append("  ".join(fmt.format(row[key]) for key, fmt in COLUMNS)
                     + "  " + ("missed: " + ", ".join(missed) if missed else "met"))
    lines.append(f"rows: f_low <= {limits['f_low']:g} GHz, f_high >= {limits['f_high']:g} GHz, "
                 f"swing >= {limits['swing']:g} mVpp, core_current <= {limits['core_current']:g} mA, "
                 f"vce_peak <= {limits['vce_peak']:g} V, vcb_peak <= {limits['vcb_peak']:g} V, "
                 f"veb_peak <= {limits['veb_peak']:g} V, lv_stress <= {limits['lv_stress']:g} V")
    return "\n".join(lines)


def params_text(p, table, header):
    lines = [f"# {header}", "[vco]"]
    for field in dataclasses.fields(p):
        value = getattr(p, field.name)
        lines.append(f"{field.name} = {list(value) if isinstance(value, tuple) else value!r}")
    lines += ["", "# predicted by the sizing at tt, for the tune bench to confirm", "[predicted]"]
    for row in table:
        if row["corner"] == "tt" and row["code"] in (0, 15):
            lines.append(f"f_code{row['code']}_ghz = {round(row['f_ghz'], 4)!r}")
            lines.append(f"tail_code{row['code']}_ma = {round(row['tail_ma'], 4)!r}")
    return "\n".join(lines) + "\n"


def read_params(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        block = dict(data["vco"])
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: not a VCO parameter file ({error})") from None
    for key, value in block.items():
        if isinstance(value, list):
            block[key] = tuple(value)
    for field in dataclasses.fields(Params):
        if field.name in block:
            _check_value(path, field.name, block[field.name], field.default)
    try:
        return Params(**block), data.get("predicted", {})
    except TypeError as error:
        raise SizingError(f"{path}: {error}") from None


def _check_value(path, name, value, default):
    """Refuse a parameter of another kind than its default, or one that is not positive."""
    if isinstance(default, tuple):
        if not isinstance(value, tuple) or len(value) != len(default):
            raise SizingError(f"{path}: {name} = {value!r} is not a list of {len(default)}")
        for item, first in zip(value, default):
            _check_value(path, name, item, first)
        return
    kinds = int if isinstance(default, int) else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) \
            or not (math.isfinite(value) and value > 0):
        kind = "whole number" if kinds is int else "number"
        raise SizingError(f"{path}: {name} = {value!r} is not a positive {kind}")


def write_schematics(p, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = f"* {stamp('written from the VCO parameters')}"
    (folder / "vco_core.spice").write_text(core_netlist(p, header))
    (folder / "vco.spice").write_text(vco_netlist(header))
    (folder / "reference.spice").write_text(
        f"{header}\n* the reference current that the VCO is sized for, drawn by every bench\n"
        f".param iref_design = {p.iref!r}\n")


def write_design(p, table, folder, header):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.toml").write_text(params_text(p, table, header))
    write_schematics(p, folder)
