"""Benches of the domino cells against their static reference trees."""

import argparse
import os
import resource
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .cells.kdly import FANOUT, MAX_CAPACITANCE_PF
from .spice import run as spice
from .spice import wave

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wikeep.limits.toml"

EDGE = 50e-12
PERIOD = 2e-9
HOLD = 1e-6
HELD_STEP = 5e-9
HELD_MAX_STEP = 0.5e-9
CYCLES = 6
FIRST_ENERGY_CYCLE = 3
OPERATION_CYCLES = 4
NOISE_CYCLE = 3
SETTLED = 100e-9
SCAN_START = 0.050
SCAN_STEP = 0.100
BISECTIONS = 7
FMAX_PERIODS = (0.2e-9, 4e-9)
FMAX_STEPS = 10
LOAD = "sg13_lv_nmos w=20u l=0.13u"
MUX4 = "sg13g2_mux4_1"
KDLY = "wikeep_kdly_1"


class MeasurementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Clock:
    """Starts low; rising edge k has its 50 % point at (k - 1/2) T, falling edge k at k T."""

    period: float
    edge: float = EDGE

    def rise(self, k):
        return (k - 0.5) * self.period

    def fall(self, k):
        return k * self.period

    def pulse(self, start=None):
        half = self.period / 2
        delay = (half if start is None else start) - self.edge / 2
        return f"pulse(0 {{vdd}} {delay:.6g} {self.edge:.6g} {self.edge:.6g} {half - self.edge:.6g} {self.period:.6g})"


@dataclass(frozen=True)
class Dmux:
    """A domino RS/D multiplexer and its reference of five sg13g2_mux4_1.

    A cell with a CLKD_N pin names its delay cell, and one with a conditional keeper names the
    conventional cell whose held UGNM it is compared with. held_levels gives the keeper's own nets
    while it holds DYN high, as nodesets for the leakage state.
    """

    cell: str
    legs: int
    delay: str | None = None
    companion: "Dmux | None" = None
    held_levels: tuple = ()
    nodes: tuple = ("dyn",)

    @property
    def cells(self):
        names = [self.cell, self.delay, self.companion.cell if self.companion else None, MUX4]
        return [name for name in names if name]

    def vector(self, selected=None, unselected_d=False, rs=None):
        levels = {}
        for leg in range(self.legs):
            on = leg == selected
            levels[f"RS{leg}"] = rs if rs is not None else ("vdd" if on else 0)
            levels[f"D{leg}"] = "vdd" if on or unselected_d else 0
        return levels

    def delay_vector(self):
        return self.vector(selected=0)

    def idle_vector(self):
        levels = self.vector()
        levels["D0"] = "vdd"
        return levels

    def noise_vector(self, vn):
        return self.vector(unselected_d=True, rs=vn)

    def halves(self):
        """The legs of each dynamic node, in order."""
        if self.legs % len(self.nodes):
            raise MeasurementError(f"{self.cell}: {self.legs} legs do not split over {len(self.nodes)} dynamic nodes")
        size = self.legs // len(self.nodes)
        return [list(range(start, start + size)) for start in range(0, self.legs, size)]

    def end_legs(self):
        return [leg for legs in self.halves() for leg in (legs[0], legs[-1])]

    def side_states(self):
        """The characteriser's list: the selected leg at each end of each dynamic node's legs, every other
        input 0 or every unselected D at 1."""
        states = []
        for leg in self.end_legs():
            states.append((f"leg{leg}", self.vector(selected=leg)))
            states.append((f"leg{leg}_d1", self.vector(selected=leg, unselected_d=True)))
        return states


def check_side_states(bench, states):
    """Fails unless each end leg of each dynamic node is selected alone in a state, with the other D at 0 and at 1."""
    seen = set()
    for name, levels in states:
        selected = [leg for leg in range(bench.legs) if levels.get(f"RS{leg}") == "vdd"]
        if len(selected) != 1 or levels.get(f"D{selected[0]}") != "vdd":
            raise MeasurementError(f"side state {name} does not select exactly one leg with its D at 1")
        others = {levels.get(f"D{leg}") for leg in range(bench.legs) if leg != selected[0]}
        if others not in ({0}, {"vdd"}):
            raise MeasurementError(f"side state {name} holds the unselected D neither all at 0 nor all at 1")
        seen.add((selected[0], others == {"vdd"}))
    missing = [f"leg{leg}" + ("_d1" if high else "") for leg in bench.end_legs() for high in (False, True)
               if (leg, high) not in seen]
    if missing:
        raise MeasurementError(f"{bench.cell}: the side states miss {', '.join(missing)}")
    return states


@dataclass(frozen=True)
class DelayLine:
    """A keeper-time delay cell at its max_capacitance, beside a copy of it with no load."""

    cell: str
    load: float   # F

    @property
    def cells(self):
        return [self.cell]


CONVENTIONAL = Dmux("wikeep_dmux16_conv_1", 16)
SPLIT2 = Dmux("wikeep_dmux16_split2_1", 16, nodes=("dyn0", "dyn1"))

BENCHES = {
    "dmux16_conv": CONVENTIONAL,
    "dmux16_cond": Dmux("wikeep_dmux16_cond_1", 16, delay=KDLY, companion=CONVENTIONAL,
                        held_levels=(("kb", 0), ("kx", "vdd"), ("kg", 0))),
    "dmux16_split2": SPLIT2,
    "kdly": DelayLine(KDLY, MAX_CAPACITANCE_PF * 1e-12),
}


def dmux_bench(cell):
    """The bench of a multiplexer; fails without exactly one."""
    found = [entry for entry in BENCHES.values() if isinstance(entry, Dmux) and entry.cell == cell]
    if len(found) != 1:
        raise MeasurementError(f"{cell}: {len(found)} benches of it, not one")
    return found[0]


def delay_bench(cell):
    """The bench of a cell that takes CLKD_N, which names its delay cell; fails without exactly one."""
    found = [entry for entry in BENCHES.values() if isinstance(entry, Dmux) and entry.cell == cell and entry.delay]
    if len(found) != 1:
        raise MeasurementError(f"{cell} takes CLKD_N, and no bench of it names its delay cell")
    return found[0]


def level(value):
    if value == "vdd":
        return "{vdd}"
    return f"{float(value):.6g}"


@dataclass
class Context:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    ports: dict = field(default_factory=dict)
    runs: int = 0
    labels: set = field(default_factory=set)
    lock: threading.Lock = field(default_factory=threading.Lock)

    def __post_init__(self):
        self.ports = spice.subckt_ports(self.netlist)

    def instance(self, name, cell, nodes):
        if cell not in self.ports:
            raise MeasurementError(f"{self.netlist} has no subcircuit {cell}")
        nodes = {"VDD": "vdd", "VSS": "0", **nodes}
        missing = [port for port in self.ports[cell] if port not in nodes]
        if missing:
            raise MeasurementError(f"{cell}: no node for port {' '.join(missing)}")
        return f"x{name} {' '.join(nodes[port] for port in self.ports[cell])} {cell}"

    def run(self, label, title, body, control):
        deck = "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            # gear, because trapezoidal ringing in a source's current would count as outgoing charge;
            # gmin 1 fS, because at 1 pS a held leg's inner node stalled the step control at fs
            ".options method=gear gmin=1e-15",
            "vvdd vdd 0 {vdd}",
            *body,
            ".control",
            "set num_threads=1",
            *control,
            f"echo {spice.MARK}",
            "quit",
            ".endc",
            ".end",
            "",
        ])
        # a label used twice gets a suffix, so two runs never share a folder
        with self.lock:
            self.runs += 1
            unique, copy = label, 1
            while unique in self.labels:
                copy += 1
                unique = f"{label}_{copy}"
            self.labels.add(unique)
        return spice.simulate(deck, self.folder / unique)

    def transient(self, label, title, body, analysis, saves):
        control = ["set wr_singlescale", "set wr_vecnames", analysis, f"wrdata wave.txt {' '.join(saves)}"]
        run = self.run(label, title, body, control)
        table = run.table("wave.txt")
        for name in saves:
            if name.lower() not in table:
                raise MeasurementError(f"{run.folder}: wave.txt has no column {name}")
        return table


def delay_instance(ctx, cell, name, clock_node, output):
    """A delay cell on gain-1 copies of VDD and CLK; returns lines, the supply copy and {clock copy: node}.

    The copies keep the delay cell's current out of vvdd and vclk, which then carry only the cell
    under test. The copies' own branch currents give the delay cell's energy where it is wanted.
    """
    supply, clock = f"{name}_vdd", f"{name}_clk"
    lines = [f"e{supply} {supply} 0 vdd 0 1", f"e{clock} {clock} 0 {clock_node} 0 1",
             ctx.instance(name, cell, {"CLK": clock, "CLKD_N": output, "VDD": supply})]
    return lines, f"e{supply}", {f"e{clock}": clock}


def dut(ctx, bench, name, levels, clock_node="clk"):
    """A cell under test with its own input sources and the survey's load; returns lines and {source: node}.

    A cell with CLKD_N gets a delay cell of its own on the same clock, driving that one pin.
    """
    lines, sources, nodes = [], {}, {"CLK": clock_node, "Z": f"z_{name}"}
    for pin, value in levels.items():
        node = f"{name}_{pin.lower()}"
        source = f"v{node}"
        lines.append(f"{source} {node} 0 {level(value)}")
        sources[source] = node
        nodes[pin] = node
    if bench.delay:
        nodes["CLKD_N"] = f"clkd_n_{name}"
        lines += delay_instance(ctx, bench.delay, f"kd_{name}", clock_node, nodes["CLKD_N"])[0]
    lines.append(ctx.instance(name, bench.cell, nodes))
    lines.append(f"xload_{name} 0 z_{name} 0 0 {LOAD}")
    return lines, sources


def probes(sources):
    return [probe for source, node in sources.items() for probe in (f"v({node})", f"i({source})")]


# figures from waveforms

def driving_high(v, vdd):
    """Samples at which a source's own driver pulls up: its voltage rising, or flat above VDD / 2."""
    step = np.diff(v, append=v[-1])
    flat = np.abs(step) <= 1e-6 * vdd
    return (step > 1e-6 * vdd) | (flat & (v > vdd / 2))


def energy_per_cycle(table, supply, sources, vdd, start, stop, cycles):
    """Energy from the supply plus VDD times the charge that each input source gives out (fJ a cycle).

    sources maps each source to its node. A source's outgoing charge counts while it drives high,
    because a real driver that holds 0 delivers its charge from VSS.
    """
    t = table["time"]
    drawn = vdd * wave.integral(t, -table[f"i({supply})"], start, stop)
    given = {}
    for name, node in sources.items():
        outgoing = -table[f"i({name})"] * driving_high(table[f"v({node})"], vdd)
        given[name] = vdd * wave.positive_integral(t, outgoing, start, stop)
    total = drawn + sum(given.values())
    return total / cycles * 1e15, {name: value / cycles * 1e15 for name, value in given.items()}


def operates(table, clock, cycles, vdd, nodes=("dyn",)):
    """The delay DUT (a) evaluates and precharges in every cycle, and the noise DUT (b) at Vn = 0 stays low."""
    t = table["time"]
    za, zb = table["v(z_a)"], table["v(z_b)"]
    dyns = {node: table[f"v(xa.{node})"] for node in nodes}
    half = clock.edge / 2
    for k in range(1, cycles + 1):
        if wave.peak(t, za, clock.rise(k) - half, clock.fall(k) - half) <= 0.9 * vdd:
            return False, f"Z stays below 0.9 VDD in evaluation {k}"
        ready = clock.rise(k + 1) - half
        if wave.value_at(t, za, ready) >= 0.1 * vdd:
            return False, f"Z is not below 0.1 VDD before rising edge {k + 1}"
        for node, dyn in dyns.items():
            if wave.value_at(t, dyn, ready) <= 0.9 * vdd:
                return False, f"{node.upper()} is not above 0.9 VDD before rising edge {k + 1}"
    if wave.peak(t, zb, t[0], t[-1]) >= 0.1 * vdd:
        return False, "the noise vector at Vn = 0 takes Z to 0.1 VDD"
    return True, "operates"


def holds_high(dyn, z, vdd):
    """DYN above 0.9 VDD and Z below 0.1 VDD: the leakage state that the figure asks for."""
    return dyn > 0.9 * vdd and z < 0.1 * vdd


def ugnm_search(peak_at, vdd):
    """Lowest noise level at which the peak of Z reaches it, as the lower end of the last bracket (V)."""
    low, vn = None, SCAN_START
    while peak_at(vn) < vn:
        low = vn
        vn = round(vn + SCAN_STEP, 6)
        if vn >= vdd:
            raise MeasurementError(f"the peak of Z stays below the noise level up to {low * 1000:.0f} mV")
    if low is None:
        return 0.0
    high = vn
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if peak_at(middle) >= middle:
            high = middle
        else:
            low = middle
    return low


def fmax_search(works_at):
    """Bisection on the period; returns the highest clock rate that passed (Hz), or 0 if none did."""
    fast, slow = FMAX_PERIODS
    passed = None
    for _ in range(FMAX_STEPS):
        middle = (fast + slow) / 2
        if works_at(middle):
            slow = passed = middle
        else:
            fast = middle
    if passed is None:
        if not works_at(slow):
            return 0.0
        passed = slow
    return 1 / passed


def slowest(times):
    """The name and value of the greatest entry of a {name: seconds} mapping."""
    if not times:
        raise MeasurementError("no side state was measured")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def column(table, name):
    if name not in table:
        raise MeasurementError(f"the waveform has no column {name}")
    values = np.asarray(table[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not a number")
    return values


def keeper_time(table, clock, k, node, vdd):
    """CLK rising (50 %) to CLKD_N falling (50 %) after rising edge k (s)."""
    t = column(table, "time")
    fall = wave.crossing(t, column(table, node), vdd / 2, "fall", clock.rise(k), clock.rise(k + 1))
    if fall is None:
        raise MeasurementError(f"{node} does not fall after rising edge {k} of CLK")
    return fall - clock.rise(k)


def recovery_time(table, clock, k, node, vdd):
    """CLK falling (50 %) to CLKD_N rising through 90 % of VDD after falling edge k (s)."""
    t = column(table, "time")
    rise = wave.crossing(t, column(table, node), 0.9 * vdd, "rise", clock.fall(k), clock.fall(k + 1))
    if rise is None:
        raise MeasurementError(f"{node} does not rise to 0.9 VDD after falling edge {k} of CLK")
    return rise - clock.fall(k)


def tkeeper_margin(side):
    """The least T_keeper minus CLK-to-Z-at-90 % over the side states, and the state that gives it."""
    if not side:
        raise MeasurementError("no side state was measured")
    margins = {name: figures["tkeeper"] - figures["z90"] for name, figures in side.items()}
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def ugnm_loss(conventional, conditional):
    """Held UGNM that the conditional keeper gives up against the conventional cell (V)."""
    return conventional - conditional


def tree_worst_leakage(power, output):
    """Worst leakage of a 16:1 tree of five mux4 with binary selects, from one mux4's 64 states.

    power and output are indexed [select][data] (select = S0 + 2 S1, data = A0 + 2 A1 + 4 A2 + 8 A3).
    The first level shares its selects, so each first-level cell takes its leakiest data for the
    output bit that the second level sees.
    """
    return tree_worst_state(power, output)[0]


def tree_worst_state(power, output):
    """The worst leakage and the tree inputs (d0 to d15, s0 to s3, as 0 or 1) that give it."""
    power = np.asarray(power, dtype=float)
    output = np.asarray(output)
    if power.shape != (4, 16) or output.shape != (4, 16):
        raise MeasurementError("a mux4 needs 4 by 16 states")
    for select in range(4):
        for data in range(16):
            if output[select][data] != (data >> select) & 1:
                raise MeasurementError(f"{MUX4} gives X = {output[select][data]} at select {select}, data {data:04b}")
    best, inputs = None, None
    for first in range(4):
        leakiest = []
        for bit in (0, 1):
            choices = [data for data in range(16) if output[first][data] == bit]
            leakiest.append(max(choices, key=lambda data: power[first][data]))
        for second in range(4):
            for seen in range(16):
                nibbles = [leakiest[(seen >> cell) & 1] for cell in range(4)]
                total = power[second][seen] + sum(power[first][nibble] for nibble in nibbles)
                if best is None or total > best:
                    best = total
                    inputs = {f"d{4 * cell + k}": (nibble >> k) & 1 for cell, nibble in enumerate(nibbles) for k in range(4)}
                    inputs.update(s0=first & 1, s1=first >> 1, s2=second & 1, s3=second >> 1)
    return best, inputs


# runs

def held(ctx, bench, vn, label):
    start = PERIOD / 2
    stop = start + HOLD
    lines, _ = dut(ctx, bench, "a", bench.noise_vector(vn))
    clock = f"vclk clk 0 pwl(0 0 {start - EDGE / 2:.6g} 0 {start + EDGE / 2:.6g} {{vdd}})"
    body = [clock, *lines]
    title = f"{bench.cell} held evaluation, Vn = {vn * 1000:.2f} mV"
    saves = ["v(clk)", "v(z_a)", "i(vvdd)"]
    try:
        table = ctx.transient(label, title, body, f"tran {HELD_STEP:.6g} {stop:.6g}", saves)
    except spice.SimulationError as error:
        # Near the UGNM a split cell's keepers, gated by Z, let go in a regenerative snap that can
        # stall the step control; the same deck with a bounded step goes through.
        if "timestep too small" not in str(error).lower():
            raise
        table = ctx.transient(f"{label}_bounded", title, body, f"tran {HELD_STEP:.6g} {stop:.6g} 0 {HELD_MAX_STEP:.6g}", saves)
    return table, start, stop


def held_peak(ctx, bench, vn, prefix="held"):
    table, start, stop = held(ctx, bench, vn, f"{prefix}_{vn * 1000:.3f}mV")
    return wave.peak(table["time"], table["v(z_a)"], start, stop)


def noise_peak(ctx, bench, vn):
    clock = Clock(PERIOD)
    lines, _ = dut(ctx, bench, "a", bench.noise_vector(vn))
    stop = clock.rise(NOISE_CYCLE + 1) - EDGE / 2
    table = ctx.transient(f"noise500_{vn * 1000:.3f}mV", f"{bench.cell} at 500 MHz, Vn = {vn * 1000:.2f} mV",
                          [f"vclk clk 0 {clock.pulse()}", *lines], f"tran 10p {stop:.6g}", ["v(clk)", "v(z_a)"])
    return wave.peak(table["time"], table["v(z_a)"], clock.rise(NOISE_CYCLE) - EDGE / 2, stop)


def operation(ctx, bench, period):
    clock = Clock(period)
    a, _ = dut(ctx, bench, "a", bench.delay_vector())
    b, _ = dut(ctx, bench, "b", bench.noise_vector(0))
    stop = clock.rise(OPERATION_CYCLES + 1)
    table = ctx.transient(f"operation_{period * 1e12:.1f}ps", f"{bench.cell} operation, period {period * 1e12:.1f} ps",
                          [f"vclk clk 0 {clock.pulse()}", *a, *b], f"tran {min(10e-12, period / 50):.4g} {stop:.6g}",
                          ["v(clk)", "v(z_a)", *(f"v(xa.{node})" for node in bench.nodes), "v(z_b)"])
    return operates(table, clock, OPERATION_CYCLES, ctx.vdd, bench.nodes)


def cycles(ctx, bench, levels, label, kdly_share=False):
    """Six cycles at 500 MHz: delay and precharge in cycle 3, energy over cycles 3 to 6.

    A cell with CLKD_N also gives T_keeper of its own delay cell. With kdly_share a second delay
    cell drives max_capacitance, and its energy per cycle comes back as kdly_fj.
    """
    clock = Clock(PERIOD)
    lines, sources = dut(ctx, bench, "a", levels)
    sources = {"vclk": "clk", **sources}
    saves = ["v(z_a)", *(f"v(xa.{node})" for node in bench.nodes), "i(vvdd)", *probes(sources)]
    if bench.delay:
        saves.append("v(clkd_n_a)")
    if kdly_share:
        loaded, supply, copies = delay_instance(ctx, bench.delay, "kdly", "clk", "clkd_n_kdly")
        lines += [*loaded, f"ckdly clkd_n_kdly 0 {MAX_CAPACITANCE_PF * 1e-12:.6g}"]
        saves += [f"i({supply})", *probes(copies)]
    table = ctx.transient(label, f"{bench.cell} at 500 MHz, {label}", [f"vclk clk 0 {clock.pulse()}", *lines],
                          f"tran 10p {clock.fall(CYCLES):.6g}", saves)
    t, z, vdd = table["time"], table["v(z_a)"], ctx.vdd
    figures = {}
    k = FIRST_ENERGY_CYCLE
    rise = wave.crossing(t, z, vdd / 2, "rise", clock.rise(k), clock.rise(k + 1))
    high = wave.crossing(t, z, 0.9 * vdd, "rise", clock.rise(k), clock.rise(k + 1))
    fall = wave.crossing(t, z, vdd / 2, "fall", clock.fall(k), clock.rise(k + 1))
    if any(levels[f"RS{leg}"] == levels[f"D{leg}"] == "vdd" for leg in range(bench.legs)):
        if rise is None or high is None or fall is None:
            raise MeasurementError(f"{label}: Z does not rise and fall in cycle {k}")
        figures.update(delay=rise - clock.rise(k), z90=high - clock.rise(k), precharge=fall - clock.fall(k))
    window = (clock.fall(k - 1), clock.fall(CYCLES), CYCLES - k + 1)
    energy, given = energy_per_cycle(table, "vvdd", sources, vdd, *window)
    figures.update(energy_fj=energy, clock_fj=given["vclk"])
    if bench.delay:
        figures["tkeeper"] = keeper_time(table, clock, k, "v(clkd_n_a)", vdd)
    if kdly_share:
        figures["kdly_fj"] = energy_per_cycle(table, supply, copies, vdd, *window)[0]
    return figures


def leakage(ctx, bench):
    """VDD power in the settled state with CLK high, every D at 1, every RS at 0 and DYN high (W).

    Also gives DYN over VDD in that state. A cell that cannot hold DYN high there has no leakage
    figure, and gets None and the reason.
    """
    lines, _ = dut(ctx, bench, "a", bench.noise_vector(0))

    # With DYN alone set, the conditional keeper's operating point went through gmin stepping and
    # came out in the discharged state, so every net of the keeper loop is set.
    held = " ".join(f"v(xa.{net})={level(value)}" for net, value in bench.held_levels)
    dyns = " ".join(f"v(xa.{node})={{vdd}}" for node in bench.nodes)
    body = ["vclk clk 0 {vdd}", *lines, f".nodeset {dyns} v(z_a)=0 {held}".rstrip()]
    control = ["op", "let power = -v(vdd) * i(vvdd)", *(f"let {node} = v(xa.{node})" for node in bench.nodes),
               "let z = v(z_a)", "echo wikeep power = $&power", "echo wikeep z = $&z",
               *(f"echo wikeep {node} = $&{node}" for node in bench.nodes)]
    run = ctx.run("leakage", f"{bench.cell} leakage, DYN held high", body, control)

    if run.nodeset_missed:
        raise MeasurementError(f"{run.folder}: a nodeset names a net that {bench.cell} does not have")
    dyn = min(run.value(node) for node in bench.nodes)
    hold = dyn / ctx.vdd
    if not holds_high(dyn, run.value("z"), ctx.vdd):
        return None, hold, f"leakage not measured: DYN settles at {dyn:.3f} V and Z at {run.value('z'):.3f} V"
    return run.value("power"), hold, ""


TREE_PINS = [f"d{k}" for k in range(16)] + [f"s{k}" for k in range(4)]


def tree(ctx, drives):
    """Five mux4 as a 16:1 tree with binary selects and the survey's load on X; other pins at 0."""
    lines, sources = [], {}
    for pin in TREE_PINS:
        lines.append(f"v{pin} {pin} 0 {drives.get(pin, 0)}")
        sources[f"v{pin}"] = pin
    for cell in range(4):
        data = {f"A{k}": f"d{4 * cell + k}" for k in range(4)}
        lines.append(ctx.instance(f"m{cell}", MUX4, {**data, "S0": "s0", "S1": "s1", "X": f"y{cell}"}))
    lines.append(ctx.instance("m4", MUX4, {**{f"A{k}": f"y{k}" for k in range(4)}, "S0": "s2", "S1": "s3", "X": "x"}))
    lines.append(f"xload 0 x 0 0 {LOAD}")
    return lines, sources


def reference(ctx):
    """Data to output of the tree, selected data toggling once a cycle."""
    clock = Clock(PERIOD)
    lines, sources = tree(ctx, {"d0": Clock(2 * PERIOD).pulse(start=PERIOD / 2)})
    saves = ["v(x)", "i(vvdd)", *probes(sources)]
    table = ctx.transient("reference", "five sg13g2_mux4_1, D0 toggling", lines,
                          f"tran 10p {clock.fall(CYCLES):.6g}", saves)
    t, x, vdd = table["time"], table["v(x)"], ctx.vdd
    k = FIRST_ENERGY_CYCLE
    rise_at, fall_at = clock.rise(k), clock.rise(k + 1)
    rise = wave.crossing(t, x, vdd / 2, "rise", rise_at, fall_at)
    fall = wave.crossing(t, x, vdd / 2, "fall", fall_at, clock.rise(k + 2))
    if rise is None or fall is None:
        raise MeasurementError("the reference's output does not follow D0")
    energy, _ = energy_per_cycle(table, "vvdd", sources, vdd, clock.fall(k - 1), clock.fall(CYCLES), CYCLES - k + 1)
    return {"rise": rise - rise_at, "fall": fall - fall_at, "energy_fj": energy}


def mux4_states(ctx):
    """VDD power and output of one mux4 in each of its 64 states, indexed [select][data]."""
    pins = ["a0", "a1", "a2", "a3", "s0", "s1"]
    lines = [f"v{pin} {pin} 0 0" for pin in pins]
    lines.append(ctx.instance("m", MUX4, {"A0": "a0", "A1": "a1", "A2": "a2", "A3": "a3", "S0": "s0", "S1": "s1", "X": "x"}))
    steps = []
    for select in range(4):
        for data in range(16):
            bits = [(data >> k) & 1 for k in range(4)] + [select & 1, select >> 1]
            steps += [f"alter v{pin} dc = {ctx.vdd * bit:.6g}" for pin, bit in zip(pins, bits)]
            steps += ["op", "let leak = -v(vdd) * i(vvdd)", "let out = v(x)",
                      f"echo wikeep p_{select}_{data} = $&leak", f"echo wikeep x_{select}_{data} = $&out"]
    values = ctx.run("reference_leakage", "sg13g2_mux4_1 in each of its 64 states", lines, steps).values
    power = [[None] * 16 for _ in range(4)]
    output = [[None] * 16 for _ in range(4)]
    for select in range(4):
        for data in range(16):
            key = f"{select}_{data}"
            if f"p_{key}" not in values or f"x_{key}" not in values:
                raise MeasurementError(f"the leakage run printed no value for state {key}")
            power[select][data] = values[f"p_{key}"]
            output[select][data] = int(values[f"x_{key}"] > ctx.vdd / 2)
    return power, output


def measure(ctx, bench):
    if isinstance(bench, DelayLine):
        return measure_delay(ctx, bench)
    pool = ThreadPoolExecutor(max_workers=16)
    jobs = {
        "ugnm": pool.submit(ugnm_search, lambda vn: held_peak(ctx, bench, vn), ctx.vdd),
        "ugnm_500mhz": pool.submit(ugnm_search, lambda vn: noise_peak(ctx, bench, vn), ctx.vdd),
        "fmax": pool.submit(fmax_search, lambda period: operation(ctx, bench, period)[0]),
        "evaluates": pool.submit(operation, ctx, bench, PERIOD),
        "delay": pool.submit(cycles, ctx, bench, bench.delay_vector(), "delay_vector", bool(bench.delay)),
        "idle": pool.submit(cycles, ctx, bench, bench.idle_vector(), "idle"),
        "leakage": pool.submit(leakage, ctx, bench),
        "reference": pool.submit(reference, ctx),
        "mux4_states": pool.submit(mux4_states, ctx),
    }
    if bench.companion:
        jobs["companion_ugnm"] = pool.submit(
            ugnm_search, lambda vn: held_peak(ctx, bench.companion, vn, "companion_held"), ctx.vdd)
    sides = {}
    for name, levels in check_side_states(bench, bench.side_states()):
        if levels == bench.delay_vector():
            sides[name] = jobs["delay"]
        else:
            sides[name] = pool.submit(cycles, ctx, bench, levels, f"side_{name}")
    result = {name: job.result() for name, job in jobs.items()}
    side = {name: job.result() for name, job in sides.items()}
    pool.shutdown()

    ok, why = result["evaluates"]
    delay, ref = result["delay"], result["reference"]

    # an eighth of a fully loaded delay cell
    share = delay["kdly_fj"] / FANOUT if bench.delay else 0.0
    energy = delay["energy_fj"] + share
    _, ref_delay = slowest({"rise": ref["rise"], "fall": ref["fall"]})
    ref_leakage = tree_worst_leakage(*result["mux4_states"])
    slow_name, slow_delay = slowest({name: figures["delay"] for name, figures in side.items()})
    _, slow_z90 = slowest({name: figures["z90"] for name, figures in side.items()})
    figures = {
        "ugnm_mv": result["ugnm"] * 1e3,
        "ugnm_500mhz_mv": result["ugnm_500mhz"] * 1e3,
        "evaluates_500mhz": int(ok),
        "fmax_mhz": result["fmax"] / 1e6,
        "delay_ps": delay["delay"] * 1e12,
        "precharge_ps": delay["precharge"] * 1e12,
        "z90_ps": delay["z90"] * 1e12,
        "slowest_delay_ps": slow_delay * 1e12,
        "slowest_z90_ps": slow_z90 * 1e12,
        "delay_ratio": delay["delay"] / ref_delay,
        "energy_fj": energy,
        "energy_idle_fj": result["idle"]["energy_fj"] + share,
        "clock_energy_fj": delay["clock_fj"],
        "energy_ratio": energy / ref["energy_fj"],
        "ref_delay_rise_ps": ref["rise"] * 1e12,
        "ref_delay_fall_ps": ref["fall"] * 1e12,
        "ref_energy_fj": ref["energy_fj"],
        "ref_leakage_nw": ref_leakage * 1e9,
    }
    power, hold, why_not = result["leakage"]
    figures["dyn_hold_ratio"] = hold
    if power is not None:
        figures["leakage_nw"] = power * 1e9
        figures["leakage_ratio"] = power / ref_leakage
    notes = [f"slowest side state: {slow_name}"] + ([why_not] if why_not else [])

    if bench.delay:
        margin_name, margin = tkeeper_margin(side)
        figures.update(tkeeper_ps=delay["tkeeper"] * 1e12, tkeeper_margin_ps=margin * 1e12, kdly_share_fj=share)
        notes.append(f"least tkeeper margin: {margin_name}")
    if bench.companion:
        conventional = result["companion_ugnm"]
        figures.update(conv_ugnm_mv=conventional * 1e3, ugnm_loss_mv=ugnm_loss(conventional, result["ugnm"]) * 1e3)
    if not ok:
        notes.append(f"fails at 500 MHz: {why}")
    if not result["fmax"]:
        notes.append(f"no period from {FMAX_PERIODS[0] * 1e9:g} to {FMAX_PERIODS[1] * 1e9:g} ns passed")
    return figures, notes


def measure_delay(ctx, line):
    """T_keeper, recovery and energy at max_capacitance, with a copy of the cell at no load beside it."""
    clock = Clock(PERIOD)
    noload, _, _ = delay_instance(ctx, line.cell, "b", "clk", "clkd_n_b")
    body = [f"vclk clk 0 {clock.pulse()}", ctx.instance("a", line.cell, {"CLK": "clk", "CLKD_N": "clkd_n_a"}),
            f"cload clkd_n_a 0 {line.load:.6g}", *noload]
    saves = ["v(clk)", "i(vclk)", "i(vvdd)", "v(clkd_n_a)", "v(clkd_n_b)"]
    table = ctx.transient("cycles", f"{line.cell} at 500 MHz, {line.load * 1e15:.0f} fF and no load", body,
                          f"tran 10p {clock.fall(CYCLES):.6g}", saves)

    vdd, k = ctx.vdd, FIRST_ENERGY_CYCLE
    energy, given = energy_per_cycle(table, "vvdd", {"vclk": "clk"}, vdd, clock.fall(k - 1), clock.fall(CYCLES),
                                     CYCLES - k + 1)
    figures = {
        "tkeeper_ps": keeper_time(table, clock, k, "v(clkd_n_a)", vdd) * 1e12,
        "recovery_ps": recovery_time(table, clock, k, "v(clkd_n_a)", vdd) * 1e12,
        "energy_fj": energy,
        "clock_energy_fj": given["vclk"],
        "tkeeper_noload_ps": keeper_time(table, clock, k, "v(clkd_n_b)", vdd) * 1e12,
        "recovery_noload_ps": recovery_time(table, clock, k, "v(clkd_n_b)", vdd) * 1e12,
    }
    return figures, [f"load {line.load * 1e15:.0f} fF on CLKD_N"]


def corner(name):
    limits = tomllib.loads(LIMITS.read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise MeasurementError(f"{LIMITS} has no corner {name}")


def context_from_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{' '.join(missing)} not set; run under signoff or give --corner")
    return Context(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]) / "runs", float(os.environ["SIGNOFF_VDD"]))


def standalone_context(bench, corner_name, out, extracted, netlists=()):
    """A context on the extracted netlist of every cell in the bench's list.

    A cell defined in one of netlists is taken from there instead, whole file included (a
    schematic netlist, for example, while a layout is still being drawn).
    """
    entry = corner(corner_name)
    parts, given = [], set()
    for path in map(Path, netlists):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        parts.append(path.read_text())
        given |= set(spice.subckt_ports(path))
    for cell in bench.cells:
        if cell in given:
            continue
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise MeasurementError(f"{path} is missing; run signoff extract first")
        parts.append(path.read_text())

    out = Path(out) / corner_name
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    header.write_text(spice.kit_header(entry["process"], entry["vdd"], entry["temp"]))
    netlist = out / "cells.spice"
    netlist.write_text("\n".join(parts))
    return Context(header, netlist, out / "runs", float(entry["vdd"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wikeep.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="run outside signoff at this corner of the specification")
    parser.add_argument("--out", default=str(ROOT / "build" / "bench"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--netlist", action="append", default=[],
                        help="with --corner, take the cells that this file defines from it instead of --extracted")
    args = parser.parse_args(argv)
    if args.netlist and not args.corner:
        parser.error("--netlist needs --corner")
    bench = BENCHES[args.bench]
    try:
        if args.corner:
            ctx = standalone_context(bench, args.corner, Path(args.out) / args.bench, args.extracted, args.netlist)
        else:
            ctx = context_from_environment()
        figures, notes = measure(ctx, bench)
    except (MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"bench {args.bench}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"runs = {ctx.runs}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
