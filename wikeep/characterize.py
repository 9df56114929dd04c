"""Characteriser: Liberty of the domino multiplexers from ngspice runs on the netlists of signoff extract.

Every sweep of a cell runs in one ngspice process whose control block loops over the sweep's
points. Thresholds and units are the kit's: delays at 50 %, slews from 20 % to 80 %, ns, pF
and pW, with straight-ramp drivers. The arcs and tables follow the architecture's section
"Characterisation, Liberty and Verilog".
"""

import argparse
import json
import math
import resource
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import bench, cells, lefread, liberty
from .cells import kdly
from .bench import MeasurementError
from .spice import run as spice

ROOT = Path(__file__).resolve().parent.parent

# Liberty corners, by the specification's names
CORNERS = ("tt", "ss", "ff")

# index values: input slews (ns, 20 % to 80 %) and loads (pF), from the kit's own grid
CLOCK_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108)
LATE_SLEWS = (0.0186, 0.174, 0.6408)
LATE_LOADS = (0.001, 0.039, 0.108)
SETUP_SLEWS = (0.0186, 0.3294)
CENTRE = (0.174, 0.039)            # the centre of both delay grids
SETUP_POINT = (0.0186, 0.0186)     # the setup point of each confirmation run
SWING = 0.6                        # a straight ramp passes 20 % to 80 % in 0.6 of its length

# timelines (s); the time step follows the load, so that an output edge into the smallest load
# (about 25 ps from 20 % to 80 %) still gets a dozen points
STEP = 10e-12
STEP_PER_PF = 0.4e-9
LEAST_STEP = 2e-12
FIRST_FALL = 0.8e-9                # a cycle run starts evaluated, and CLK falls here (50 %)
CLOCK_RISE = 2.8e-9                # after 2 ns of precharge, the rising edge (50 %)
CLOCK_FALL = 4.8e-9                # the measured falling edge (50 %)
CLOCK_STOP = 7.8e-9                # Z may take 2 ns to fall at ss into the largest load
# An evaluation run starts from the operating point with CLK low, a settled precharge, which a
# block with a stopped clock gives. FOOT and the inner nodes then hold more charge than after a
# precharge of 2 ns, and evaluation is 4 to 6 % slower. It ends while CLK is high, because runs
# from this start that went on through a precharge sometimes stopped in ngspice with a time step
# too small.
EVALUATION_RISE = 0.8e-9
EVALUATION_STOP = 2.8e-9
LATE_CLOCK = 0.5e-9                # late arrival: CLK rises here (50 %)
LATE_EDGE = 1.5e-9                 # and the input rises here (50 %)
LATE_STOP = 3.0e-9
LATE_CLOCK_SLEW = 0.0966
SETUP_CLOCK = 1.5e-9               # setup: CLK rises here (50 %)
SETUP_STOP = 2.5e-9
# Setup searches end on brackets of about 0.6 ps. The first pin's first point starts cold, its other
# points from their neighbour, and every other pin's point from the first pin's same point.
SETUP_FIRST = (-0.3e-9, 0.9e-9)
SETUP_FIRST_STEPS = 11
SETUP_NEIGHBOUR = 80e-12           # +- this around the neighbouring grid point's result
SETUP_NEIGHBOUR_STEPS = 8
SETUP_KIND_WINDOW = 20e-12         # the first D: +- this around the first RS's result at the same point
SETUP_KIND_STEPS = 6
SETUP_WINDOW = 10e-12              # other pins: +- this around the result of a pin of their kind
SETUP_STEPS = 5
SETUP_WIDENINGS = 3
UNSEEN = 1000.0                    # a margin (V) that no run can give
Z_LOW = 0.1                        # the cell works: Z below 10 % of VDD
DYN_HIGH = 0.9                     # and DYN above 90 %

# a middle pin differing from its table by more than this, in either direction, gets its own
CONFIRM_PCT = 2.0
CONFIRM_PS = 1.0

class CharacterisationError(RuntimeError):
    pass


def step_for(load):
    """Largest time step for a point with this load (F)."""
    return min(STEP, max(LEAST_STEP, load * 1e12 * STEP_PER_PF))


def ramp_length(slew_ns):
    return slew_ns * 1e-9 / SWING


def within(value, reference, pct, ps):
    """True when value lies within max(pct % of reference, ps) of reference (both in s)."""
    finite(value, "value")
    finite(reference, "reference")
    return abs(value - reference) <= max(abs(reference) * pct / 100, ps * 1e-12)


# input waveforms

def steady(level):
    return [(0.0, level), (1.0, level)]


def edge(start_level, end_level, at, length):
    """A straight ramp from start_level to end_level whose midpoint is at."""
    return [(0.0, start_level), (at - length / 2, start_level), (at + length / 2, end_level), (1.0, end_level)]


def clock_cycle(vdd, length):
    """High at first, falling at FIRST_FALL, rising at CLOCK_RISE, falling at CLOCK_FALL."""
    return [(0.0, vdd), (FIRST_FALL - length / 2, vdd), (FIRST_FALL + length / 2, 0.0),
            (CLOCK_RISE - length / 2, 0.0), (CLOCK_RISE + length / 2, vdd),
            (CLOCK_FALL - length / 2, vdd), (CLOCK_FALL + length / 2, 0.0), (1.0, 0.0)]


def evaluation_edge(vdd, length, precharge=None):
    """Low at first and rising at EVALUATION_RISE; with a precharge (s), high at first, falling at
    EVALUATION_RISE and rising that much later."""
    if precharge is None:
        return [(0.0, 0.0), (EVALUATION_RISE - length / 2, 0.0), (EVALUATION_RISE + length / 2, vdd), (1.0, vdd)]
    rise = EVALUATION_RISE + precharge
    return [(0.0, vdd), (EVALUATION_RISE - length / 2, vdd), (EVALUATION_RISE + length / 2, 0.0),
            (rise - length / 2, 0.0), (rise + length / 2, vdd), (1.0, vdd)]


def pwl_text(points):
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise CharacterisationError(f"waveform times do not rise: {times}")
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


@dataclass
class Point:
    """One transient of a sweep: every input's waveform, the load and ngspice measurements."""

    name: str
    waves: dict
    load: float
    stop: float
    measures: dict
    step: float = 0.0                  # 0: the step of its load


@dataclass
class Cell:
    """What the characteriser needs of a domino multiplexer."""

    name: str
    legs: int
    area: float
    function: str
    delay: str | None = None           # the delay cell that drives CLKD_N
    held: tuple = ()                   # keeper nets while DYN is held high, as (net, level)
    nodes: tuple = ("dyn",)            # the dynamic nodes, each with an equal run of legs in order

    @property
    def inputs(self):
        return ["CLK"] + [f"RS{k}" for k in range(self.legs)] + [f"D{k}" for k in range(self.legs)]

    def data_pins(self):
        return [f"{kind}{leg}" for leg in range(self.legs) for kind in ("RS", "D")]

    def layout(self):
        """Legs and dynamic nodes as the benches see them."""
        return bench.Dmux(self.name, self.legs, nodes=self.nodes)

    def half(self, leg):
        """The legs on the same dynamic node as leg."""
        return next(legs for legs in self.layout().halves() if leg in legs)

    def state(self, leg, unselected_d, rs_on=True, d_on=True):
        """Input levels (0 or 1) with leg selected: its RS and D as given, every other RS 0."""
        levels = {}
        for k in range(self.legs):
            levels[f"RS{k}"] = int(k == leg and rs_on)
            levels[f"D{k}"] = int(d_on) if k == leg else int(unselected_d)
        return levels


def leg_of(pin):
    return int(pin.lstrip("RSD"))


@dataclass
class Characteriser:
    ctx: bench.Context
    cell: Cell
    corner: str
    analyses: int = 0
    lock: threading.Lock = field(default_factory=threading.Lock)

    # decks

    def driven(self, waves):
        """The pins with a source: every input, and CLKD_N where a waveform is given for it."""
        return self.cell.inputs + (["CLKD_N"] if "CLKD_N" in waves else [])

    def sources(self, waves):
        """Input sources at their first waveform, the cell and the load on Z.

        A cell with CLKD_N gets its delay cell on gain-1 copies of CLK and VDD, as a block uses it,
        unless the waves drive CLKD_N themselves.
        """
        pins = self.driven(waves)
        nodes = {pin: pin.lower() for pin in pins}
        nodes["Z"] = "z"
        body = [f"v{pin.lower()} {pin.lower()} 0 pwl({pwl_text(waves[pin])})" for pin in pins]
        if self.cell.delay and "CLKD_N" not in waves:
            nodes["CLKD_N"] = "clkd_n"
            body += bench.delay_instance(self.ctx, self.cell.delay, "kd", "clk", "clkd_n")[0]
        return body + [self.ctx.instance("dut", self.cell.name, nodes), "cload z 0 1f"]

    def sweep(self, label, title, points):
        """Run the points in one ngspice process; returns {point name: {measure: value}}."""
        if not points:
            raise CharacterisationError(f"{label}: a sweep with no points")
        vdd = self.ctx.vdd
        pins = self.driven(points[0].waves)
        for point in points:
            missing = [pin for pin in pins if pin not in point.waves]
            extra = [pin for pin in point.waves if pin not in pins]
            if missing or extra:
                raise CharacterisationError(f"{label}/{point.name}: no waveform for {' '.join(missing)}" if missing
                                            else f"{label}/{point.name}: a waveform for {' '.join(extra)}, which has no source")
        body = self.sources(points[0].waves)
        control = []
        for point in points:
            control += [f"alter @v{pin.lower()}[pwl] = [ {pwl_text(point.waves[pin])} ]" for pin in pins]
            control += [f"alter cload c = {point.load:.6g}", f"tran {point.step or step_for(point.load):.6g} {point.stop:.6g}"]
            for name, text in point.measures.items():
                control += [f"meas tran {name} {text}", f"echo wikeep {point.name}.{name} = $&{name}"]
            control.append("destroy all")
        with self.lock:
            self.analyses += len(points)
        run = self.ctx.run(label, f"{self.cell.name} {title} at {self.corner}, VDD {vdd:g} V", body, control)
        values = {}
        for point in points:
            values[point.name] = {}
            for name in point.measures:
                values[point.name][name] = run.value(f"{point.name}.{name}")
        return values

    def levels(self, state):
        vdd = self.ctx.vdd
        return {pin: steady(vdd * value) for pin, value in state.items()}

    # CLK to Z

    def clock_point(self, name, state, slew, load):
        """One clock cycle from an evaluated start: precharge delay and slew, supply charge of both phases."""
        vdd, length = self.ctx.vdd, ramp_length(slew)
        waves = self.levels(state)
        waves["CLK"] = clock_cycle(vdd, length)
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        after_fall = CLOCK_FALL - length
        rise_from, fall_from = CLOCK_RISE - length / 2, CLOCK_FALL - length / 2
        measures = {
            "fall": f"trig v(clk) val={half:.6g} td={after_fall:.6g} fall=1 targ v(z) val={half:.6g} td={after_fall:.6g} fall=1",
            "fslew": f"trig v(z) val={high:.6g} td={after_fall:.6g} fall=1 targ v(z) val={low:.6g} td={after_fall:.6g} fall=1",
            "qrise": f"integ i(vvdd) from={rise_from:.6g} to={fall_from:.6g}",
            "qfall": f"integ i(vvdd) from={fall_from:.6g} to={CLOCK_STOP:.6g}",
        }
        return Point(name, waves, load * 1e-12, CLOCK_STOP, measures)

    def evaluation_point(self, name, state, slew, load, precharge=None):
        """One evaluation after a settled precharge, or after a precharge of the given length (s)."""
        vdd, length = self.ctx.vdd, ramp_length(slew)
        waves = self.levels(state)
        waves["CLK"] = evaluation_edge(vdd, length, precharge)
        shift = precharge or 0.0
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        after = max(0.0, EVALUATION_RISE + shift - length)
        measures = {
            "rise": f"trig v(clk) val={half:.6g} td={after:.6g} rise=1 targ v(z) val={half:.6g} td={after:.6g} rise=1",
            "rslew": f"trig v(z) val={low:.6g} td={after:.6g} rise=1 targ v(z) val={high:.6g} td={after:.6g} rise=1",
        }
        return Point(name, waves, load * 1e-12, EVALUATION_STOP + shift, measures)

    def clock_states(self):
        """The benches' fixed side-state list, as levels of 0 and 1."""
        listed = self.cell.layout().side_states()
        return {name: {pin: int(value == "vdd") for pin, value in levels.items()} for name, levels in listed}

    def pick_clock_states(self):
        """Each state of the list at the grid's centre; the slowest for evaluation and for precharge."""
        states = self.clock_states()
        rises = self.sweep("clock_states_rise", "evaluation in each listed side state",
                           [self.evaluation_point(name, state, *CENTRE) for name, state in states.items()])
        falls = self.sweep("clock_states_fall", "precharge in each listed side state",
                           [self.clock_point(name, state, *CENTRE) for name, state in states.items()])
        values = {name: {**rises[name], **falls[name]} for name in states}
        rise = slowest({name: v["rise"] for name, v in values.items()})
        fall = slowest({name: v["fall"] for name, v in values.items()})
        return states, values, rise, fall

    def clock_tables(self, state_name, state, label, arcs=("rise", "fall")):
        """The 5 by 5 grid of evaluation runs ("rise"), cycle runs ("fall") or both."""
        unknown = set(arcs) - {"rise", "fall"}
        if unknown or not arcs:
            raise CharacterisationError(f"{label}: no clock arcs {sorted(unknown) or 'given'}")
        index = [(i, j) for i in range(len(CLOCK_SLEWS)) for j in range(len(LOADS))]
        grid = {key: {} for key in index}
        if "rise" in arcs:
            points = [self.evaluation_point(f"s{i}_c{j}", state, CLOCK_SLEWS[i], LOADS[j]) for i, j in index]
            values = self.sweep(f"{label}_rise", f"evaluation over the grid in side state {state_name}", points)
            for i, j in index:
                grid[i, j].update(values[f"s{i}_c{j}"])
        if "fall" in arcs:
            points = [self.clock_point(f"s{i}_c{j}", state, CLOCK_SLEWS[i], LOADS[j]) for i, j in index]
            values = self.sweep(f"{label}_fall", f"clock cycles over the grid in side state {state_name}", points)
            for i, j in index:
                grid[i, j].update(values[f"s{i}_c{j}"])
        return grid

    def energy_grid(self):
        """Supply charge of each clock cycle over the 3 by 3 grid, in the delay vector of the benches.

        Every other input is low there, as in the survey's delay vector; the integral needs no
        small step, so these points keep the longest one.
        """
        state = self.cell.state(0, False)
        points = []
        for i, slew in enumerate(LATE_SLEWS):
            for j, load in enumerate(LATE_LOADS):
                point = self.clock_point(f"s{i}_c{j}", state, slew, load)
                point.measures = {key: point.measures[key] for key in ("qrise", "qfall")}
                point.step = STEP
                points.append(point)
        values = self.sweep("energy", "supply charge of a clock cycle over the energy grid", points)
        return {(i, j): values[f"s{i}_c{j}"] for i in range(len(LATE_SLEWS)) for j in range(len(LATE_LOADS))}

    # late arrival

    def late_point(self, name, pin, state, slew, load):
        vdd = self.ctx.vdd
        waves = self.levels(state)
        waves["CLK"] = edge(0.0, vdd, LATE_CLOCK, ramp_length(LATE_CLOCK_SLEW))
        waves[pin] = edge(0.0, vdd, LATE_EDGE, ramp_length(slew))
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        after = LATE_EDGE - ramp_length(slew)
        measures = {
            "rise": f"trig v({pin.lower()}) val={half:.6g} td={after:.6g} rise=1 targ v(z) val={half:.6g} td={after:.6g} rise=1",
            "rslew": f"trig v(z) val={low:.6g} td={after:.6g} rise=1 targ v(z) val={high:.6g} td={after:.6g} rise=1",
        }
        return Point(name, waves, load * 1e-12, LATE_STOP, measures)

    def late_state(self, pin, unselected_d):
        """The pin low and its leg's other input high, every other RS 0."""
        leg = leg_of(pin)
        return self.cell.state(leg, unselected_d, rs_on=not pin.startswith("RS"), d_on=not pin.startswith("D"))

    def pick_late_states(self, pins):
        points = []
        for pin in pins:
            for d1 in (False, True):
                points.append(self.late_point(f"{pin.lower()}_d{int(d1)}", pin, self.late_state(pin, d1), *CENTRE))
        values = self.sweep("late_states", "late arrival in each listed side state", points)
        picked = {}
        for pin in pins:
            name, _ = slowest({d1: values[f"{pin.lower()}_d{int(d1)}"]["rise"] for d1 in (False, True)})
            picked[pin] = name
        return picked, values

    def late_tables(self, pin, unselected_d):
        state = self.late_state(pin, unselected_d)
        points = [self.late_point(f"s{i}_c{j}", pin, state, slew, load)
                  for i, slew in enumerate(LATE_SLEWS) for j, load in enumerate(LATE_LOADS)]
        values = self.sweep(f"late_{pin.lower()}", f"{pin} to Z late arrival over the grid", points)
        return {(i, j): values[f"s{i}_c{j}"] for i in range(len(LATE_SLEWS)) for j in range(len(LATE_LOADS))}

    # setup of a falling RS or D

    def setup_deck(self, pin, input_slew, clock_slew):
        """Waveforms of a setup run with the pin's leg selected, and the pin's ramp length."""
        vdd = self.ctx.vdd
        state = self.cell.state(leg_of(pin), False)
        waves = self.levels(state)
        waves["CLK"] = edge(0.0, vdd, SETUP_CLOCK, ramp_length(clock_slew))
        return waves, ramp_length(input_slew)

    def setup_search(self, pin, input_slew, clock_slew, bracket, steps, label):
        """Bisection in one ngspice process; returns (fail, pass, margins at both) in s.

        The search assumes bracket[0] fails and bracket[1] passes. A margin is the least of
        0.1 VDD - max Z and min DYN - 0.9 VDD over the evaluation, in V: positive when it works.
        A bracket end that no step reached keeps the margin +-UNSEEN.
        """
        vdd = self.ctx.vdd
        waves, length = self.setup_deck(pin, input_slew, clock_slew)
        body = self.sources(waves)
        low, high = bracket
        source = f"v{pin.lower()}"
        start = SETUP_CLOCK
        control = [
            "setplot const",
            f"let lo = {low:.9g}",
            f"let hi = {high:.9g}",
            f"let mlo = {-UNSEEN:g}",
            f"let mhi = {UNSEEN:g}",
            f"repeat {steps}",
            "  setplot const",
            "  let mid = (lo + hi) / 2",
            f"  let ta = {SETUP_CLOCK:.9g} - mid - {length / 2:.9g}",
            f"  let tb = {SETUP_CLOCK:.9g} - mid + {length / 2:.9g}",
            f"  alter @{source}[pwl] = [ 0 {vdd:.6g} $&ta {vdd:.6g} $&tb 0 1 0 ]",
            "  alter cload c = 1e-15",
            f"  tran {STEP:.6g} {SETUP_STOP:.6g}",
            f"  meas tran zmax max v(z) from={start:.9g} to={SETUP_STOP:.9g}",
            *(f"  meas tran dmin{index} min v(xdut.{node}) from={start:.9g} to={SETUP_STOP:.9g}"
              for index, node in enumerate(self.cell.nodes)),
            f"  let dmin = {least_of([f'dmin{index}' for index in range(len(self.cell.nodes))])}",
            f"  let margin = min({Z_LOW * vdd:.6g} - zmax, dmin - {DYN_HIGH * vdd:.6g})",
            "  set marginv = \"$&margin\"",
            "  setplot const",
            "  let m = $marginv",
            "  if m > 0",
            "    let hi = mid",
            "    let mhi = m",
            "  else",
            "    let lo = mid",
            "    let mlo = m",
            "  end",
            "  echo wikeep step = $&mid $&m",
            "  destroy all",
            "end",
            "setplot const",
            "echo wikeep lo = $&lo",
            "echo wikeep hi = $&hi",
            "echo wikeep mlo = $&mlo",
            "echo wikeep mhi = $&mhi",
        ]
        with self.lock:
            self.analyses += steps
        run = self.ctx.run(label, f"{self.cell.name} setup of a falling {pin} at {self.corner}", body, control)
        return run.value("lo"), run.value("hi"), run.value("mlo"), run.value("mhi")

    def setup_value(self, pin, input_slew, clock_slew, start=None, window=SETUP_WINDOW, steps=SETUP_STEPS, label=None):
        """Least setup (s) at which the cell works: the passing end of the search's last bracket.

        With no start, the whole first bracket; with start, start +- window, moved and widened
        when no step passed or none failed. Returns (setup, slope, margin): the margin (V) at
        that setup and its slope (V per s) over the last bracket.
        """
        label = label or f"setup_{pin.lower()}_{input_slew:g}_{clock_slew:g}"
        if start is None:
            bracket, steps = SETUP_FIRST, SETUP_FIRST_STEPS
        else:
            bracket = (start - window, start + window)
        for attempt in range(SETUP_WIDENINGS + 1):
            low, high, mlow, mhigh = self.setup_search(pin, input_slew, clock_slew, bracket, steps, f"{label}_{attempt}")
            width = bracket[1] - bracket[0]
            if mhigh == UNSEEN:
                # no step passed: the setup lies above the bracket
                if start is None:
                    break
                bracket = (bracket[1] - width / 4, bracket[1] + 2 * width)
                steps += 1
                continue
            if mlow == -UNSEEN:
                # no step failed: the setup lies below the bracket
                if start is None:
                    break
                bracket = (bracket[0] - 2 * width, bracket[0] + width / 4)
                steps += 1
                continue
            slope = (mhigh - mlow) / (high - low)
            return high, slope, mhigh
        raise CharacterisationError(f"setup of {pin} at input slew {input_slew:g} ns, CLK slew {clock_slew:g} ns: "
                                    f"no change from fail to pass within {bracket[0] * 1e12:.0f} to {bracket[1] * 1e12:.0f} ps")

    def setup_point(self, name, pin, input_slew, clock_slew, setup):
        """One setup run: the pin falls `setup` before CLK rises, at the searches' own step."""
        waves, length = self.setup_deck(pin, input_slew, clock_slew)
        waves[pin] = edge(self.ctx.vdd, 0.0, SETUP_CLOCK - setup, length)
        measures = {"zmax": f"max v(z) from={SETUP_CLOCK:.9g} to={SETUP_STOP:.9g}"}
        for node in self.cell.nodes:
            measures[f"dmin_{node}"] = f"min v(xdut.{node}) from={SETUP_CLOCK:.9g} to={SETUP_STOP:.9g}"
        return Point(name, waves, 1e-15, SETUP_STOP, measures, step=STEP)

    def least_node(self, values):
        """The least of a setup run's dynamic nodes (V); fails when one is missing."""
        missing = [node for node in self.cell.nodes if f"dmin_{node}" not in values]
        if missing:
            raise CharacterisationError(f"no least level of {' '.join(missing)} in {sorted(values)}")
        return min(finite(values[f"dmin_{node}"], f"least {node}") for node in self.cell.nodes)

    def setup_margin(self, pin, input_slew, clock_slew, setup, label):
        """One run: the margin (V) with the pin falling `setup` before CLK rises."""
        point = self.setup_point("p", pin, input_slew, clock_slew, setup)
        values = self.sweep(label, f"falling {pin} at a setup of {setup * 1e12:.1f} ps", [point])["p"]
        return margin(values["zmax"], self.least_node(values), self.ctx.vdd)

    def setup_tables(self, pin, starts=None, window=SETUP_WINDOW, steps=SETUP_STEPS):
        """The 2 by 2 setup table of a pin: from its own neighbours, or from starts[(i, j)] +- window."""
        grid, previous = {}, None
        for i, input_slew in enumerate(SETUP_SLEWS):
            for j, clock_slew in enumerate(SETUP_SLEWS):
                label = f"setup_{pin.lower()}_{i}{j}"
                if starts is not None:
                    found = self.setup_value(pin, input_slew, clock_slew, starts[i, j], window, steps, label=label)
                elif previous is None:
                    found = self.setup_value(pin, input_slew, clock_slew, label=label)
                else:
                    found = self.setup_value(pin, input_slew, clock_slew, previous, SETUP_NEIGHBOUR,
                                             SETUP_NEIGHBOUR_STEPS, label=label)
                value, slope, margin = found
                grid[i, j] = {"setup": value, "slope": slope, "margin": margin}
                previous = value
        return grid

    # pin capacitance, leakage

    def capacitance(self, pins):
        """Charge over swing of each pin's source, rising and falling, CLK low and CLK high (F)."""
        vdd = self.ctx.vdd
        slew = ramp_length(LATE_CLOCK_SLEW)
        points = []
        for clock in (0, 1):
            for pin in pins:
                state = {p: 0 for p in self.cell.data_pins()}
                waves = self.levels(state)
                waves["CLK"] = steady(vdd * clock)
                if pin == "CLK":
                    waves["CLK"] = [(0.0, vdd * clock), (0.2e-9, vdd * clock), (0.2e-9 + slew, vdd * (1 - clock)),
                                    (0.7e-9, vdd * (1 - clock)), (0.7e-9 + slew, vdd * clock), (1.0, vdd * clock)]
                else:
                    waves[pin] = [(0.0, 0.0), (0.2e-9, 0.0), (0.2e-9 + slew, vdd), (0.7e-9, vdd), (0.7e-9 + slew, 0.0), (1.0, 0.0)]
                src = f"v{pin.lower()}"
                measures = {
                    "qa": f"integ i({src}) from=0.1e-9 to=0.6e-9",
                    "qb": f"integ i({src}) from=0.6e-9 to=1.1e-9",
                }
                points.append(Point(f"{pin.lower()}_clk{clock}", waves, 1e-15, 1.1e-9, measures))

        # CLKD_N takes a source of its own in place of the delay cell, so it runs in a deck of its own
        values = {}
        for own in (False, True):
            part = [point for point in points if ("CLKD_N" in point.waves) == own]
            if part:
                label = "capacitance_clkd_n" if own else "capacitance"
                values.update(self.sweep(label, "charge over swing of each listed pin", part))
        result = {}
        for pin in pins:
            rise, fall = [], []
            for clock in (0, 1):
                v = values[f"{pin.lower()}_clk{clock}"]
                # a source that gives charge to the cell carries a negative current
                if pin == "CLK" and clock == 1:
                    fall.append(v["qa"] / vdd)
                    rise.append(-v["qb"] / vdd)
                else:
                    rise.append(-v["qa"] / vdd)
                    fall.append(v["qb"] / vdd)
            result[pin] = {"rise": sum(rise) / 2, "fall": sum(fall) / 2}
        return result

    def leakage_states(self):
        """The states of each leakage group, with no, every other and every unselected D high.

        A leg whose D is high leaks through its RS device with the full supply across it, so the
        held state leaks about three times more with every D high than with none. The mean over
        these three counts is that over random D.
        """
        legs, last = self.cell.legs, self.cell.legs - 1

        def levels(selected, d_high, selected_d=1):
            state = {}
            for leg in range(legs):
                state[f"RS{leg}"] = int(leg == selected)
                state[f"D{leg}"] = selected_d if leg == selected else int(leg in d_high)
            return state

        none, alternate, every = set(), set(range(1, legs, 2)), set(range(legs))
        return {
            "precharge": [(0, levels(None, none)), (0, levels(0, alternate)), (0, levels(last, every))],
            "held": [(1, levels(None, none)), (1, levels(last, alternate, 0)), (1, levels(None, every))],
            "evaluated": [(1, levels(0, none)), (1, levels(last, alternate)), (1, levels(0, every))],
        }

    def leakage(self):
        """Power from every source in the settled states of the three leakage groups (W)."""
        vdd = self.ctx.vdd
        groups = self.leakage_states()
        nodes = {p: p.lower() for p in self.cell.inputs}
        nodes["Z"] = "z"
        body = [f"v{p.lower()} {p.lower()} 0 0" for p in self.cell.inputs]
        if self.cell.delay:
            nodes["CLKD_N"] = "clkd_n"
            body += bench.delay_instance(self.ctx, self.cell.delay, "kd", "clk", "clkd_n")[0]
        # a held state has two settled solutions; a leg that is on leaves only DYN low
        held = "".join(f" v(xdut.{net})={vdd * level:.6g}" for net, level in self.cell.held)
        dyns = " ".join(f"v(xdut.{node})={vdd:.6g}" for node in self.cell.nodes)
        body += [self.ctx.instance("dut", self.cell.name, nodes), "cload z 0 1f", f".nodeset {dyns} v(z)=0{held}"]
        control, names = [], []
        for group, states in groups.items():
            for index, (clock, state) in enumerate(states):
                name = f"{group}{index}"
                names.append((group, name))
                control += [f"alter vclk dc = {vdd * clock:.6g}"]
                control += [f"alter v{p.lower()} dc = {vdd * v:.6g}" for p, v in state.items()]
                control.append("op")
                power = " + ".join(f"(-v({p.lower()}) * i(v{p.lower()}))" for p in self.cell.inputs)
                control += [f"let power = -v(vdd) * i(vvdd) + {power}", f"echo wikeep {name}.power = $&power",
                            *(f"echo wikeep {name}.{node} = $&v(xdut.{node})" for node in self.cell.nodes),
                            f"echo wikeep {name}.z = $&v(z)"]
                control.append("destroy all")
        with self.lock:
            self.analyses += len(names)
        run = self.ctx.run("leakage", f"{self.cell.name} leakage in each listed state", body, control)
        if run.nodeset_missed:
            raise CharacterisationError(f"{run.folder}: a nodeset names a net that {self.cell.name} does not have")
        result = {}
        for group, name in names:
            # precharged: every node high; evaluated: the selected leg's node low
            dyn, z = min(run.value(f"{name}.{node}") for node in self.cell.nodes), run.value(f"{name}.z")
            high = group in ("precharge", "held")
            if high and not (dyn > DYN_HIGH * vdd and z < Z_LOW * vdd):
                raise CharacterisationError(f"leakage state {name}: DYN {dyn:.3f} V, Z {z:.3f} V, not precharged")
            if not high and not (dyn < Z_LOW * vdd and z > DYN_HIGH * vdd):
                raise CharacterisationError(f"leakage state {name}: DYN {dyn:.3f} V, Z {z:.3f} V, not evaluated")
            result.setdefault(group, []).append(run.value(f"{name}.power"))
        return result


def margin(z_peak, dyn_least, vdd):
    """How far an evaluation stays inside the limits (V): positive when the cell works.

    It works when Z stays below Z_LOW and DYN above DYN_HIGH of VDD. The setup searches in
    ngspice compute the same expression.
    """
    finite(z_peak, "peak of Z")
    finite(dyn_least, "least DYN")
    return min(Z_LOW * vdd - z_peak, dyn_least - DYN_HIGH * vdd)


def least_of(names):
    """An ngspice expression for the least of the named scalars."""
    if not names:
        raise CharacterisationError("no value to take the least of")
    text = names[0]
    for name in names[1:]:
        text = f"min({text}, {name})"
    return text


def slowest(times):
    """(name, value) of the greatest entry of a mapping; unequal values pick the greater in any order."""
    if not times:
        raise CharacterisationError("nothing to pick the slowest of")
    for name, value in times.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharacterisationError(f"{name}: {value!r} is no time")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


# tables of a whole cell

def end_pins(cell):
    """RS and D of the legs at each end of each dynamic node's run, in leg order."""
    return [f"{kind}{leg}" for leg in cell.layout().end_legs() for kind in ("RS", "D")]


def first_pins(cell):
    """RS and D of the first leg on each dynamic node."""
    return [f"{kind}{legs[0]}" for legs in cell.layout().halves() for kind in ("RS", "D")]


def kind(pin):
    return "RS" if pin.startswith("RS") else "D"


def finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterisationError(f"{what}: {value!r} is not a number")
    return value


def worse(tables, key):
    """Entry by entry, the greater of several {(i, j): {key: value}} tables over the same grid."""
    if not tables:
        raise CharacterisationError("no table to take the worse of")
    indices = set(tables[0])
    if any(set(table) != indices for table in tables):
        raise CharacterisationError("the tables to compare do not cover the same grid")
    return {index: max(finite(table[index][key], f"{key} at {index}") for table in tables) for index in sorted(indices)}


def centre_index(slews, loads):
    return slews.index(CENTRE[0]), loads.index(CENTRE[1])


def references(cell, pin):
    """The end pins whose tables a middle pin takes, from the end legs of its own dynamic node.

    Neighbouring legs are drawn mirrored, so a leg is like the end leg of its node whose number has
    the same parity. Where no end leg shares the pin's parity, or both do, the pin takes the worse
    of the two.
    """
    own = cell.half(leg_of(pin))
    ends = [end for end in end_pins(cell) if kind(end) == kind(pin) and leg_of(end) in own]
    alike = [end for end in ends if leg_of(end) % 2 == leg_of(pin) % 2]
    return alike if len(alike) == 1 else ends


@dataclass
class Reference:
    """The tables that a middle pin takes, and the end pins they come from."""

    pins: list
    rise: dict              # (i, j) -> s
    rslew: dict
    setup: dict             # (i, j) -> s
    late_source: str        # the end pin whose side state and centre delay the table's centre is
    setup_source: str       # the end pin whose first setup entry the table's first entry is


def reference(cell, pin, late, setup):
    pins = references(cell, pin)
    centre = centre_index(LATE_SLEWS, LATE_LOADS)
    return Reference(
        pins,
        worse([late[end] for end in pins], "rise"),
        worse([late[end] for end in pins], "rslew"),
        worse([setup[end] for end in pins], "setup"),
        max(pins, key=lambda end: late[end][centre]["rise"]),
        max(pins, key=lambda end: setup[end][0, 0]["setup"]),
    )


@dataclass
class Result:
    """Everything measured for one cell at one corner, in seconds, farads and watts."""

    clock_state: dict       # "rise" and "fall" -> the side state of that arc's grid
    clock_grid: dict        # state -> {(i, j): measures}
    clock_side: dict        # state -> measures at the centre
    late: dict              # pin with own tables -> {(i, j): {"rise", "rslew"}}
    late_state: dict        # pin -> True when its side state has every unselected D at 1
    setup: dict             # pin with own tables -> {(i, j): {"setup", "slope", "margin"}}
    taken: dict             # middle pin without own tables -> Reference
    own: list               # middle pins that got their own tables
    confirmations: dict     # middle pin -> (delay, table delay, setup estimate, table setup)
    capacitance: dict
    leakage: dict
    energy: dict            # (i, j) of the 3 by 3 grid -> {"qrise", "qfall"} (C)


def characterise(ch, pool):
    cell = ch.cell
    ends = end_pins(cell)
    inner = ThreadPoolExecutor(max_workers=8)

    # CLK to Z: the side-state pick at the centre, then the grid in the slowest
    def clock_part():
        states, values, rise, fall = ch.pick_clock_states()
        if rise[0] == fall[0]:
            grids = {rise[0]: ch.clock_tables(rise[0], states[rise[0]], f"clock_{rise[0]}")}
        else:
            grids = {rise[0]: ch.clock_tables(rise[0], states[rise[0]], f"clock_{rise[0]}", ("rise",)),
                     fall[0]: ch.clock_tables(fall[0], states[fall[0]], f"clock_{fall[0]}", ("fall",))}
        return {"rise": rise[0], "fall": fall[0]}, grids, values

    # late arrival of the end pins, each in the side state picked for the pin of its kind on the
    # first leg of its dynamic node
    def late_part():
        firsts = first_pins(cell)
        picked, _ = ch.pick_late_states(firsts)
        for pin in ends:
            if pin not in picked:
                picked[pin] = picked[f"{kind(pin)}{cell.half(leg_of(pin))[0]}"]
        tables = {pin: inner.submit(ch.late_tables, pin, picked[pin]) for pin in ends}
        return picked, {pin: job.result() for pin, job in tables.items()}

    # setup of the end pins: the first leg's RS from scratch and its D from the RS's values; the
    # first RS of every other node from the first RS in a wider window, and its D from that RS;
    # every other end pin from the first leg's pin of its kind on its own node
    def setup_part():
        firsts = first_pins(cell)
        tables = {}

        def node_first(rs, d, starts, window, steps):
            tables[rs] = ch.setup_tables(rs, starts, window, steps)
            tables[d] = ch.setup_tables(d, setup_starts(tables[rs]), SETUP_KIND_WINDOW, SETUP_KIND_STEPS)

        node_first(firsts[0], firsts[1], None, SETUP_WINDOW, SETUP_STEPS)
        starts = setup_starts(tables[firsts[0]])
        nodes = [inner.submit(node_first, rs, d, starts, SETUP_NEIGHBOUR, SETUP_NEIGHBOUR_STEPS)
                 for rs, d in zip(firsts[2::2], firsts[3::2])]
        for job in nodes:
            job.result()
        jobs = {}
        for pin in ends:
            if pin not in tables:
                like = f"{kind(pin)}{cell.half(leg_of(pin))[0]}"
                jobs[pin] = inner.submit(ch.setup_tables, pin, setup_starts(tables[like]))
        return {**tables, **{pin: job.result() for pin, job in jobs.items()}}

    clock_job = pool.submit(clock_part)
    late_job = pool.submit(late_part)
    setup_job = pool.submit(setup_part)
    capacitance_job = pool.submit(ch.capacitance, ["CLK"] + (["CLKD_N"] if cell.delay else []) + ends)
    leakage_job = pool.submit(ch.leakage)
    energy_job = pool.submit(ch.energy_grid)
    clock_state, clock_grids, clock_side = clock_job.result()
    late_state, late = late_job.result()
    setup = setup_job.result()

    # every other pin: one delay run and one setup run against the table it takes
    middle = [pin for pin in cell.data_pins() if pin not in ends]
    taken = {pin: reference(cell, pin, late, setup) for pin in middle}
    for pin in middle:
        late_state[pin] = late_state[taken[pin].late_source]
    own, confirmations = confirm(ch, middle, taken, late_state, setup)
    jobs = {}
    for pin in own:
        starts = {index: value for index, value in taken[pin].setup.items()}
        jobs[pin] = (inner.submit(ch.late_tables, pin, late_state[pin]), inner.submit(ch.setup_tables, pin, starts))
    for pin, (late_job_own, setup_job_own) in jobs.items():
        late[pin] = late_job_own.result()
        setup[pin] = setup_job_own.result()
        del taken[pin]
    inner.shutdown()
    return Result(clock_state, clock_grids, clock_side, late, late_state, setup, taken, own, confirmations,
                  capacitance_job.result(), leakage_job.result(), energy_job.result())


def confirm(ch, pins, taken, late_state, setup):
    """Middle pins whose delay or setup differs from the table they take by more than the rule, either way."""
    if not pins:
        return [], {}
    centre = centre_index(LATE_SLEWS, LATE_LOADS)
    delay_points = [ch.late_point(pin.lower(), pin, ch.late_state(pin, late_state[pin]), *CENTRE) for pin in pins]
    delays = ch.sweep("confirm_delay", "late arrival of every middle pin at the grid's centre", delay_points)
    vdd = ch.ctx.vdd
    points = [ch.setup_point(pin.lower(), pin, *SETUP_POINT, taken[pin].setup[0, 0]) for pin in pins]
    margins = ch.sweep("confirm_setup", "every middle pin falling at the setup of its table", points)
    own, record = [], {}
    for pin in pins:
        table = taken[pin]
        delay, table_delay = delays[pin.lower()]["rise"], table.rise[centre]
        source = setup[table.setup_source][0, 0]
        measured = margins[pin.lower()]
        left = margin(measured["zmax"], ch.least_node(measured), vdd)
        table_setup = table.setup[0, 0]
        estimate = setup_estimate(table_setup, source["slope"], left, source["margin"])
        record[pin] = (delay, table_delay, estimate, table_setup)
        if not within(delay, table_delay, CONFIRM_PCT, CONFIRM_PS) or not within(estimate, table_setup, CONFIRM_PCT, CONFIRM_PS):
            own.append(pin)
    return own, record


def setup_starts(table):
    return {index: entry["setup"] for index, entry in table.items()}


def setup_estimate(table_setup, slope, margin, reference):
    """Setup of a pin whose margin at the table's setup is margin, where the table's own leg has reference.

    The margin grows as the input falls earlier (slope > 0, V per s), so a pin with more margin at
    the same time has a smaller setup.
    """
    if not isinstance(slope, (int, float)) or not slope > 0 or not math.isfinite(slope):
        raise CharacterisationError(f"setup slope {slope!r} is not a positive number")
    for value, what in ((table_setup, "table setup"), (margin, "margin"), (reference, "reference margin")):
        finite(value, what)
    return table_setup - (margin - reference) / slope


# Liberty

DELAY_5 = liberty.Template("delay_5x5", "input_net_transition", CLOCK_SLEWS, "total_output_net_capacitance", LOADS)
DELAY_3 = liberty.Template("delay_3x3", "input_net_transition", LATE_SLEWS, "total_output_net_capacitance", LATE_LOADS)
POWER_3 = liberty.Template("energy_3x3", "input_transition_time", LATE_SLEWS, "total_output_net_capacitance", LATE_LOADS,
                           group="power_lut_template")
SETUP_2 = liberty.Template("constraint_2x2", "constrained_pin_transition", SETUP_SLEWS, "related_pin_transition", SETUP_SLEWS)
TEMPLATES = [DELAY_5, DELAY_3, POWER_3, SETUP_2]
MONOTONIC = ("the monotonic-input rule, not a measurement: a falling RS or D waits for CLK to fall, "
             "since the dynamic node cannot recover while CLK is high")


def table(template, values, scale):
    rows = len(template.index_1)
    columns = len(template.index_2)
    return liberty.Table(template, [[values[i, j] * scale for j in range(columns)] for i in range(rows)])


def leakage_when(cell):
    evaluate = " | ".join(f"RS{k}&D{k}" for k in range(cell.legs))
    return {
        "precharge": ("!CLK", "CLK low: precharge"),
        "held": (f"CLK & !({evaluate})", "CLK high and no leg on: DYN held high by the keeper"),
        "evaluated": (f"CLK & ({evaluate})", "CLK high and a leg on: DYN low, Z high"),
    }


def mean(values):
    values = list(values)
    if not values:
        raise CharacterisationError("no value to average")
    return sum(values) / len(values)


def energy_tables(result, vdd):
    """Internal energy (J) of Z's rise and fall from CLK: supply charge times VDD, less leakage and the load's CV2."""
    held = mean(result.leakage["evaluated"])
    idle = mean(result.leakage["precharge"])
    rise, fall = {}, {}
    for i, slew in enumerate(LATE_SLEWS):
        for j, load in enumerate(LATE_LOADS):
            length = ramp_length(slew)
            rise_time = CLOCK_FALL - CLOCK_RISE
            fall_time = CLOCK_STOP - (CLOCK_FALL - length / 2)
            values = result.energy[i, j]
            rise[i, j] = -values["qrise"] * vdd - held * rise_time - load * 1e-12 * vdd ** 2
            fall[i, j] = -values["qfall"] * vdd - idle * fall_time
    return rise, fall


def library(cell, corner, vdd, temperature, result):
    """The Liberty view of one cell at one corner."""
    ns, pf, pj, pw = 1e9, 1e12, 1e12, 1e12
    rise_grid = result.clock_grid[result.clock_state["rise"]]
    fall_grid = result.clock_grid[result.clock_state["fall"]]
    z_arcs = [
        liberty.Arc("CLK", "rising_edge", [
            ("cell_rise", table(DELAY_5, {k: v["rise"] for k, v in rise_grid.items()}, ns)),
            ("rise_transition", table(DELAY_5, {k: v["rslew"] for k, v in rise_grid.items()}, ns)),
        ], about=f"evaluation, side state {result.clock_state['rise']} (the slowest of the characteriser's list)"),
        liberty.Arc("CLK", "falling_edge", [
            ("cell_fall", table(DELAY_5, {k: v["fall"] for k, v in fall_grid.items()}, ns)),
            ("fall_transition", table(DELAY_5, {k: v["fslew"] for k, v in fall_grid.items()}, ns)),
        ], about=f"precharge, side state {result.clock_state['fall']} (the slowest of the characteriser's list)"),
    ]
    data_pins = []
    for pin in cell.data_pins():
        if pin in result.late:
            late, setup = result.late[pin], result.setup[pin]
            about = "own tables" if pin in result.own else "an end leg: own tables"
        else:
            taken = result.taken[pin]
            late = {k: {"rise": taken.rise[k], "rslew": taken.rslew[k]} for k in taken.rise}
            setup = {k: {"setup": v} for k, v in taken.setup.items()}
            about = f"the tables of {' and '.join(taken.pins)}" + (" (the worse of them)" if len(taken.pins) > 1 else "")
        unselected = "at 1" if result.late_state[pin] else "at 0"
        z_arcs.append(liberty.Arc(pin, "combinational", [
            ("cell_rise", table(DELAY_3, {k: v["rise"] for k, v in late.items()}, ns)),
            ("rise_transition", table(DELAY_3, {k: v["rslew"] for k, v in late.items()}, ns)),
        ], timing_sense="positive_unate", about=f"late arrival while CLK is high, unselected D {unselected}; {about}"))
        capacitance = result.capacitance.get(pin) or {
            edge_: max(result.capacitance[p][edge_] for p in references(cell, pin)) for edge_ in ("rise", "fall")}
        data_pins.append(liberty.Pin(
            pin, "input", mean(capacitance.values()) * pf, capacitance["rise"] * pf, capacitance["fall"] * pf,
            timing=[
                liberty.Arc("CLK", "setup_rising", [("fall_constraint", table(SETUP_2, {k: v["setup"] for k, v in setup.items()}, ns))],
                            about=f"a falling {pin} before evaluation: Z stays below {Z_LOW:.0%} and DYN above {DYN_HIGH:.0%} of VDD; {about}"),
                liberty.Arc("CLK", "hold_falling", [("fall_constraint", table(SETUP_2, {k: 0.0 for k in setup}, ns))],
                            about=MONOTONIC),
            ]))
    rise_energy, fall_energy = energy_tables(result, vdd)
    clock_cap = result.capacitance["CLK"]
    pins = [liberty.Pin("CLK", "input", mean(clock_cap.values()) * pf, clock_cap["rise"] * pf, clock_cap["fall"] * pf, clock=True)]
    if cell.delay:
        delayed = result.capacitance["CLKD_N"]
        pins.append(liberty.Pin("CLKD_N", "input", mean(delayed.values()) * pf, delayed["rise"] * pf, delayed["fall"] * pf))
    pins += data_pins
    pins.append(liberty.Pin(
        "Z", "output", function=cell.function, max_capacitance=LOADS[-1], timing=z_arcs,
        internal_power=[liberty.Power("CLK", [("rise_power", table(POWER_3, rise_energy, pj)),
                                              ("fall_power", table(POWER_3, fall_energy, pj))],
                                      about="supply energy less leakage and the load's CV2, one leg on and every other input low")]))
    states = []
    whens = leakage_when(cell)
    for group, values in result.leakage.items():
        when, about = whens[group]
        states.append(liberty.LeakageState(when, mean(values) * pw, f"{about}; mean of {len(values)} states with no, every other and every unselected D high"))
    about = f"{cell.name}: one-hot RS (at most one RS high), inputs rise only while CLK is high"
    if cell.delay:
        about += (f"; CLKD_N comes from a {cell.delay} on the same CLK net, at most {kdly.FANOUT} cells to one, "
                  f"and the tables were taken so")
    view = liberty.CellView(cell.name, cell.area, mean(state.value for state in states), states, pins, about=about)
    return liberty.Library(corner, vdd, temperature, TEMPLATES, [view], max_transition=CLOCK_SLEWS[-1])


# the keeper-time delay

DELAY_LOADS = (0.001, 0.008, 0.02, 0.04, kdly.MAX_CAPACITANCE_PF)   # pF, up to max_capacitance
DELAY_RISE = 0.8e-9                # a cycle run starts with CLK settled low; CLK rises here (50 %)
DELAY_FALL = 3.3e-9                # and falls here
DELAY_STOP = 6.0e-9
DELAY_OUTPUT = "CLKD_N"


@dataclass
class DelayCell:
    """What the characteriser needs of a keeper-time delay cell."""

    name: str
    area: float
    function: str
    inputs: list = field(default_factory=lambda: ["CLK"])


@dataclass
class DelayResult:
    grid: dict              # (i, j) -> {"fall", "fslew", "rise", "rslew", "qfall", "qrise"}
    capacitance: dict       # {"rise", "fall"} of CLK (F)
    leakage: dict           # "low" and "high" (CLK) -> W


class DelayCharacteriser(Characteriser):
    """CLK to CLKD_N of a delay cell over CLK slew and CLKD_N load."""

    def driven(self, waves):
        return list(self.cell.inputs)

    def sources(self, waves):
        nodes = {"CLK": "clk", DELAY_OUTPUT: "clkd_n"}
        return [f"vclk clk 0 pwl({pwl_text(waves['CLK'])})", self.ctx.instance("dut", self.cell.name, nodes),
                "cload clkd_n 0 1f"]

    def cycle_point(self, name, slew, load):
        """CLK rising from a settled low, then falling: both CLKD_N edges and the supply charge of each half."""
        vdd, length = self.ctx.vdd, ramp_length(slew)
        clock = [(0.0, 0.0), (DELAY_RISE - length / 2, 0.0), (DELAY_RISE + length / 2, vdd),
                 (DELAY_FALL - length / 2, vdd), (DELAY_FALL + length / 2, 0.0), (1.0, 0.0)]
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        after_rise, after_fall = DELAY_RISE - length, DELAY_FALL - length
        rise_from, fall_from = DELAY_RISE - length / 2, DELAY_FALL - length / 2
        measures = {
            "fall": f"trig v(clk) val={half:.6g} td={after_rise:.6g} rise=1 targ v(clkd_n) val={half:.6g} td={after_rise:.6g} fall=1",
            "fslew": f"trig v(clkd_n) val={high:.6g} td={after_rise:.6g} fall=1 targ v(clkd_n) val={low:.6g} td={after_rise:.6g} fall=1",
            "rise": f"trig v(clk) val={half:.6g} td={after_fall:.6g} fall=1 targ v(clkd_n) val={half:.6g} td={after_fall:.6g} rise=1",
            "rslew": f"trig v(clkd_n) val={low:.6g} td={after_fall:.6g} rise=1 targ v(clkd_n) val={high:.6g} td={after_fall:.6g} rise=1",
            "qfall": f"integ i(vvdd) from={rise_from:.6g} to={fall_from:.6g}",
            "qrise": f"integ i(vvdd) from={fall_from:.6g} to={DELAY_STOP:.6g}",
        }
        return Point(name, {"CLK": clock}, load * 1e-12, DELAY_STOP, measures)

    def grid(self):
        index = [(i, j) for i in range(len(CLOCK_SLEWS)) for j in range(len(DELAY_LOADS))]
        points = [self.cycle_point(f"s{i}_c{j}", CLOCK_SLEWS[i], DELAY_LOADS[j]) for i, j in index]
        values = self.sweep("cycles", "CLK to CLKD_N over the grid", points)
        return {(i, j): values[f"s{i}_c{j}"] for i, j in index}

    def clock_capacitance(self):
        """Charge over swing of the CLK source, rising and falling (F).

        Each window runs until CLKD_N has settled, because NS1 is long and X1 moves well after
        the CLK ramp, which couples back into CLK through the first stage's gates.
        """
        point = self.cycle_point("p", LATE_CLOCK_SLEW, DELAY_LOADS[0])
        middle = (DELAY_RISE + DELAY_FALL) / 2
        point.measures = {"qa": f"integ i(vclk) from=0 to={middle:.6g}",
                          "qb": f"integ i(vclk) from={middle:.6g} to={DELAY_STOP:.6g}"}
        values = self.sweep("capacitance", "charge over swing of CLK", [point])["p"]
        vdd = self.ctx.vdd
        return {"rise": -values["qa"] / vdd, "fall": values["qb"] / vdd}

    def leakage(self):
        """Power from VDD and CLK with CLK settled low and settled high (W)."""
        vdd = self.ctx.vdd
        body = ["vclk clk 0 0", self.ctx.instance("dut", self.cell.name, {"CLK": "clk", DELAY_OUTPUT: "clkd_n"}),
                "cload clkd_n 0 1f"]
        control = []
        for state, level in (("low", 0.0), ("high", vdd)):
            control += [f"alter vclk dc = {level:.6g}", "op",
                        "let power = -v(vdd) * i(vvdd) - v(clk) * i(vclk)",
                        f"echo wikeep {state}.power = $&power", f"echo wikeep {state}.out = $&v(clkd_n)", "destroy all"]
        with self.lock:
            self.analyses += 2
        run = self.ctx.run("leakage", f"{self.cell.name} leakage with CLK low and high", body, control)
        result = {}
        for state, expected in (("low", vdd), ("high", 0.0)):
            out = run.value(f"{state}.out")
            if abs(out - expected) > Z_LOW * vdd:
                raise CharacterisationError(f"leakage with CLK {state}: CLKD_N settles at {out:.3f} V")
            result[state] = run.value(f"{state}.power")
        return result


def characterise_delay(ch, pool):
    grid = pool.submit(ch.grid)
    capacitance = pool.submit(ch.clock_capacitance)
    leakage = pool.submit(ch.leakage)
    return DelayResult(grid.result(), capacitance.result(), leakage.result())


DELAY_TABLE = liberty.Template("delay_kdly_5x5", "input_net_transition", CLOCK_SLEWS, "total_output_net_capacitance",
                               DELAY_LOADS)
DELAY_POWER = liberty.Template("energy_kdly_5x5", "input_transition_time", CLOCK_SLEWS, "total_output_net_capacitance",
                               DELAY_LOADS, group="power_lut_template")
DELAY_TEMPLATES = [DELAY_TABLE, DELAY_POWER]


def delay_energy(result, vdd):
    """Internal energy (J) of CLKD_N's fall and rise: supply charge times VDD, less leakage and the load's CV2."""
    fall, rise = {}, {}
    for i, slew in enumerate(CLOCK_SLEWS):
        length = ramp_length(slew)
        high_time = DELAY_FALL - DELAY_RISE
        low_time = DELAY_STOP - (DELAY_FALL - length / 2)
        for j, load in enumerate(DELAY_LOADS):
            values = result.grid[i, j]
            fall[i, j] = -values["qfall"] * vdd - result.leakage["high"] * high_time
            rise[i, j] = -values["qrise"] * vdd - result.leakage["low"] * low_time - load * 1e-12 * vdd ** 2
    return fall, rise


def delay_library(cell, corner, vdd, temperature, result):
    """The Liberty view of a delay cell at one corner.

    The arcs are edge arcs from a clock pin, so that the clock tree takes the delay cell's CLK as
    a sink and balances it with the CLK pins of the cells it serves.
    """
    ns, pf, pj, pw = 1e9, 1e12, 1e12, 1e12
    grid = result.grid
    arcs = [
        liberty.Arc("CLK", "rising_edge", [
            ("cell_fall", table(DELAY_TABLE, {k: v["fall"] for k, v in grid.items()}, ns)),
            ("fall_transition", table(DELAY_TABLE, {k: v["fslew"] for k, v in grid.items()}, ns)),
        ], about="T_keeper: CLK rising to CLKD_N falling"),
        liberty.Arc("CLK", "falling_edge", [
            ("cell_rise", table(DELAY_TABLE, {k: v["rise"] for k, v in grid.items()}, ns)),
            ("rise_transition", table(DELAY_TABLE, {k: v["rslew"] for k, v in grid.items()}, ns)),
        ], about="CLK falling to CLKD_N rising"),
    ]
    fall_energy, rise_energy = delay_energy(result, vdd)
    capacitance = result.capacitance
    pins = [
        liberty.Pin("CLK", "input", mean(capacitance.values()) * pf, capacitance["rise"] * pf, capacitance["fall"] * pf, clock=True),
        liberty.Pin(DELAY_OUTPUT, "output", function=cell.function, max_capacitance=DELAY_LOADS[-1], timing=arcs,
                    internal_power=[liberty.Power("CLK", [("rise_power", table(DELAY_POWER, rise_energy, pj)),
                                                          ("fall_power", table(DELAY_POWER, fall_energy, pj))],
                                                  about="supply energy less leakage and the load's CV2")]),
    ]
    states = [liberty.LeakageState("!CLK", result.leakage["low"] * pw, "CLK low, CLKD_N high"),
              liberty.LeakageState("CLK", result.leakage["high"] * pw, "CLK high, CLKD_N low")]
    about = (f"{cell.name}: CLKD_N is CLK inverted and delayed by T_keeper, for at most {kdly.FANOUT} conditional cells "
             f"on the same CLK net; max_capacitance is their pins and about {kdly.WIRE_UM} um of wire")
    view = liberty.CellView(cell.name, cell.area, mean(state.value for state in states), states, pins, about=about)
    return liberty.Library(corner, vdd, temperature, DELAY_TEMPLATES, [view], max_transition=CLOCK_SLEWS[-1])


# command line

def cell_view(name, lef_folder):
    circuit = cells.cell(name)
    macro = lefread.read_lef(Path(lef_folder) / f"{name}.lef").get(name)
    if macro is None or macro.size is None:
        raise CharacterisationError(f"{lef_folder}/{name}.lef has no size for {name}")
    area = round(macro.size[0] * macro.size[1], 6)
    if circuit.plan == "delay":
        if circuit.inputs != ["CLK"] or circuit.outputs != [DELAY_OUTPUT]:
            raise CharacterisationError(f"{name}: a delay cell takes CLK and gives {DELAY_OUTPUT}, "
                                        f"not {circuit.inputs} and {circuit.outputs}")
        return DelayCell(name, area, circuit.function[DELAY_OUTPUT])
    legs = sum(1 for pin in circuit.inputs if pin.startswith("RS"))
    if legs < 2:
        raise CharacterisationError(f"{name} has {legs} RS inputs; the characteriser takes multiplexers of two legs or more")
    entry = bench.dmux_bench(name)
    if entry.legs != legs:
        raise CharacterisationError(f"{name} has {legs} RS inputs, and its bench {entry.legs} legs")
    if DELAY_OUTPUT not in circuit.inputs:
        return Cell(name, legs, area, circuit.function["Z"], nodes=entry.nodes)

    # CLKD_N comes from the delay cell of the cell's bench
    entry = bench.delay_bench(name)
    held = tuple((net, 1 if level == "vdd" else float(level)) for net, level in entry.held_levels)
    return Cell(name, legs, area, circuit.function["Z"], delay=entry.delay, held=held, nodes=entry.nodes)


def corner_context(cell, corner, out, extracted):
    """A run folder at the corner, on the extracted netlist of the cell and of its delay cell."""
    entry = bench.corner(corner)
    folder = Path(out) / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(spice.kit_header(entry["process"], entry["vdd"], entry["temp"]))
    names = [cell.name] + ([cell.delay] if getattr(cell, "delay", None) else [])
    netlists = [(Path(extracted) / f"{name}.spice").resolve() for name in names]
    for netlist in netlists:
        if not netlist.is_file():
            raise CharacterisationError(f"{netlist} is missing; run signoff extract first")
    netlist = netlists[0]
    if len(netlists) > 1:
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join(path.read_text() for path in netlists))
    return bench.Context(header, netlist, folder / "runs", float(entry["vdd"])), entry


RUN_BUDGET_SLACK = 0.10


def planned_runs(cell, own_tables=0):
    """Runs of one corner when no setup search widens and the given number of middle pins get
    their own tables.

    A conventional cell of 16 legs comes to 281 (the architecture's figure is about 240, before the
    evaluation runs from a settled precharge). Each end leg adds its side states, two grids of late
    arrival, two setup tables and two pin capacitances.
    """
    end_legs = len(cell.layout().end_legs())
    nodes = len(cell.nodes)
    middle = 2 * (cell.legs - end_legs)
    grid = len(LATE_SLEWS) * len(LATE_LOADS)
    entries = len(SETUP_SLEWS) ** 2
    first_rs = SETUP_FIRST_STEPS + (entries - 1) * SETUP_NEIGHBOUR_STEPS
    first_d = entries * SETUP_KIND_STEPS
    clock = 2 * len(CLOCK_SLEWS) * len(LOADS)
    return (4 * end_legs                                   # each side state at the centre, both edges
            + clock                                        # the CLK grids
            + 4 * nodes                                    # late-arrival state picks
            + 2 * end_legs * grid                          # late-arrival grids
            + first_rs + nodes * first_d                   # setup of each node's first leg
            + (nodes - 1) * entries * SETUP_NEIGHBOUR_STEPS
            + (2 * end_legs - 2 * nodes) * entries * SETUP_STEPS
            + 2 * (1 + 2 * end_legs + (1 if cell.delay else 0))   # pin capacitance
            + 9 + grid                                     # leakage states and energy grid
            + 2 * middle                                   # confirmation of each middle pin
            + own_tables * (grid + entries * SETUP_STEPS))


def run_budget(cell, own_tables=0):
    return planned_runs(cell, own_tables) * (1 + RUN_BUDGET_SLACK)


# a delay cell: the 25 grid runs, CLK capacitance and two leakage states
DELAY_RUN_BUDGET = 28


def summary(ch, result, cpu):
    """What a corner's characterisation did, for CI and the run-count test."""
    return {
        "cell": ch.cell.name, "legs": ch.cell.legs, "corner": ch.corner,
        "runs": ch.analyses, "planned_runs": planned_runs(ch.cell), "processes": ch.ctx.runs, "cpu_s": round(cpu, 1),
        "side_states": result.clock_state,
        "side_state_centre_ps": {name: {key: round(value * 1e12, 2) for key, value in values.items() if key in ("rise", "fall")}
                                 for name, values in result.clock_side.items()},
        "own_tables": result.own,
        "confirmations_ps": {pin: [round(value * 1e12, 2) for value in values] for pin, values in result.confirmations.items()},
    }


def delay_summary(ch, result, cpu):
    centre = (CLOCK_SLEWS.index(CENTRE[0]), 0)
    return {
        "cell": ch.cell.name, "corner": ch.corner, "runs": ch.analyses, "processes": ch.ctx.runs, "cpu_s": round(cpu, 1),
        "tkeeper_ps": {f"{load:g} pF": round(result.grid[centre[0], j]["fall"] * 1e12, 2) for j, load in enumerate(DELAY_LOADS)},
    }


def run_corner(cell, corner, out, extracted):
    ctx, entry = corner_context(cell, corner, out, extracted)
    delay = isinstance(cell, DelayCell)
    ch = (DelayCharacteriser if delay else Characteriser)(ctx, cell, corner)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=8) as pool:
        result = (characterise_delay if delay else characterise)(ch, pool)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
    view = (delay_library if delay else library)(cell, corner, ctx.vdd, float(entry["temp"]), result)
    record = (delay_summary if delay else summary)(ch, result, cpu)
    (Path(out) / corner / "summary.json").write_text(json.dumps(record, indent=1) + "\n")
    return view, ch, result


def templates(views):
    """Every table template of the views, once each, in their order."""
    found = []
    for view in views:
        for template in view.templates:
            if template.name in [other.name for other in found]:
                if template not in found:
                    raise CharacterisationError(f"two templates named {template.name}")
                continue
            found.append(template)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wikeep.characterize")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: all)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: all three Liberty corners")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--lef", default=str(ROOT / "views" / "lef"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "char"))
    parser.add_argument("--out", default=str(ROOT / "build" / "views" / "lib"))
    parser.add_argument("--commit", action="store_true", help="also copy the Liberty files into views/lib")
    args = parser.parse_args(argv)
    names = args.cells or cells.CHARACTERISED
    others = sorted(set(cells.CELLS) - set(names))
    if not args.cells and others:
        print(f"no characterisation plan yet: {', '.join(others)}")
    try:
        for corner in args.corner or CORNERS:
            start = resource.getrusage(resource.RUSAGE_CHILDREN)
            views = []
            for name in names:
                cell = cell_view(name, args.lef)
                view, ch, result = run_corner(cell, corner, Path(args.runs) / name, args.extracted)
                views.append(view)
                if isinstance(result, DelayResult):
                    print(f"{name} at {corner}: {ch.analyses} runs in {ch.ctx.runs} ngspice processes")
                    continue
                own = ", ".join(result.own) or "none"
                print(f"{name} at {corner}: {ch.analyses} runs in {ch.ctx.runs} ngspice processes; "
                      f"side states {result.clock_state['rise']} (evaluate), {result.clock_state['fall']} (precharge); "
                      f"own tables: {own}")
            merged = liberty.Library(corner, views[0].voltage, views[0].temperature, templates(views),
                                     [cell for view in views for cell in view.cells], views[0].max_transition)
            path = liberty.write(merged, args.out)
            used = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
            print(f"{path}: {corner}, ngspice CPU {cpu:.1f} s")
            if args.commit:
                target = ROOT / "views" / "lib" / path.name
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(path, target)
    except (CharacterisationError, MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
