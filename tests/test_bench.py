import numpy as np
import pytest

from wikeep import bench
from wikeep.bench import (
    BISECTIONS, FMAX_PERIODS, FMAX_STEPS, OPERATION_CYCLES, SCAN_START, SCAN_STEP,
    Clock, Context, Dmux, MeasurementError, driving_high, energy_per_cycle, fmax_search, keeper_time,
    operates, recovery_time, slowest, tkeeper_margin, tree_worst_leakage, ugnm_loss, ugnm_search,
)
from wikeep.spice import wave
from wikeep.spice.run import MARK, SimulationError, read_table, read_values, simulate, subckt_ports

VDD = 1.2
CLOCK = Clock(2e-9)
HALF_EDGE = CLOCK.edge / 2
SIGNOFF = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
MUX4_OUTPUT = [[(data >> select) & 1 for data in range(16)] for select in range(4)]


def grid(stop, step=1e-12):
    return np.linspace(0, stop, round(stop / step) + 1)


def trace(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


# crossings and integrals

RAMP_T = [0.0, 1.0, 2.0]
RAMP_UP = [0.0, 1.0, 1.0]
RAMP_DOWN = [1.0, 0.0, 0.0]


def test_crossing_rise():
    assert wave.crossing(RAMP_T, RAMP_UP, 0.3, "rise", 0.0, 2.0) == pytest.approx(0.3)


def test_crossing_fall():
    assert wave.crossing(RAMP_T, RAMP_DOWN, 0.3, "fall", 0.0, 2.0) == pytest.approx(0.7)


def test_crossing_other_edge():
    assert wave.crossing(RAMP_T, RAMP_UP, 0.3, "fall", 0.0, 2.0) is None
    assert wave.crossing(RAMP_T, RAMP_DOWN, 0.3, "rise", 0.0, 2.0) is None


def test_crossing_level_not_reached():
    assert wave.crossing(RAMP_T, RAMP_UP, 1.5, "rise", 0.0, 2.0) is None


def test_crossing_window_interpolated():
    assert wave.crossing(RAMP_T, RAMP_UP, 0.5, "rise", 0.25, 1.5) == pytest.approx(0.5)
    assert wave.crossing(RAMP_T, RAMP_UP, 0.2, "rise", 0.25, 1.5) is None


def test_crossing_window_outside():
    with pytest.raises(ValueError, match="outside the waveform"):
        wave.crossing(RAMP_T, RAMP_UP, 0.5, "rise", 0.5, 2.5)
    with pytest.raises(ValueError, match="outside the waveform"):
        wave.crossing(RAMP_T, RAMP_UP, 0.5, "rise", -0.5, 1.0)
    with pytest.raises(ValueError, match="empty window"):
        wave.crossing(RAMP_T, RAMP_UP, 0.5, "rise", 1.0, 1.0)


def test_crossing_unknown_edge():
    with pytest.raises(ValueError, match="edge"):
        wave.crossing(RAMP_T, RAMP_UP, 0.5, "both", 0.0, 2.0)


def test_peak_and_least_interpolated_ends():
    assert wave.peak(RAMP_T, RAMP_UP, 0.0, 0.4) == pytest.approx(0.4)
    assert wave.least(RAMP_T, RAMP_UP, 0.6, 2.0) == pytest.approx(0.6)


def test_positive_integral_sign_change_in_segment():
    assert wave.positive_integral([0, 1, 2], [1, -1, 1], 0, 2) == pytest.approx(0.5)
    assert wave.positive_integral([0, 1, 2], [-1, 1, -1], 0, 2) == pytest.approx(0.5)


def test_positive_integral_all_negative():
    assert wave.positive_integral([0, 1, 2], [-1, -2, -0.5], 0, 2) == 0.0


def test_positive_integral_touching_zero():
    assert wave.positive_integral([0, 1, 2], [-1, 0, 1], 0, 2) == pytest.approx(0.5)
    assert wave.positive_integral([0, 1, 2], [1, 0, -1], 0, 2) == pytest.approx(0.5)


def test_positive_integral_window_ends():
    assert wave.positive_integral([0, 2], [0, 2], 0.5, 1.5) == pytest.approx(1.0)
    assert wave.positive_integral([0, 1, 2], [1, -1, 1], 0.25, 1.75) == pytest.approx(0.125)


def test_integral_constant():
    assert wave.integral([0, 1, 3], [3, 3, 3], 0.5, 2.5) == pytest.approx(6.0)


# operation at a period

def operation_table(cycle=2, z_peak=1.0, z_ready=0.0, dyn_ready=1.0, zb_peak=0.0):
    """Z_a, DYN and Z_b of a working cell; the levels, as fractions of VDD, apply to one cycle."""
    t = grid(CLOCK.rise(OPERATION_CYCLES + 1) + 100e-12)
    z, dyn = [(0.0, 0.0)], [(0.0, 1.0)]
    z_rest, dyn_rest = 0.0, 1.0
    for k in range(1, OPERATION_CYCLES + 1):
        rise, fall = CLOCK.rise(k), CLOCK.fall(k)
        top = z_peak if k == cycle else 1.0
        z += [(rise, z_rest), (rise + 100e-12, top), (fall + 50e-12, top)]
        dyn += [(rise + 20e-12, dyn_rest), (rise + 80e-12, 0.0), (fall + 20e-12, 0.0)]
        z_rest = z_ready if k == cycle else 0.0
        dyn_rest = dyn_ready if k == cycle else 1.0
        z.append((fall + 250e-12, z_rest))
        dyn.append((fall + 150e-12, dyn_rest))
    z.append((t[-1], z_rest))
    dyn.append((t[-1], dyn_rest))

    bump = CLOCK.rise(cycle)
    zb = [(0.0, 0.0), (bump + 50e-12, 0.0), (bump + 100e-12, zb_peak), (bump + 300e-12, zb_peak),
          (bump + 350e-12, 0.0), (t[-1], 0.0)]
    return {"time": t, "v(z_a)": VDD * trace(t, z), "v(xa.dyn)": VDD * trace(t, dyn), "v(z_b)": VDD * trace(t, zb)}


def verdict(table):
    try:
        return operates(table, CLOCK, OPERATION_CYCLES, VDD)[0]
    except (ValueError, MeasurementError):
        return False


def test_clock_edges():
    assert CLOCK.rise(1) == pytest.approx(1e-9)
    assert CLOCK.fall(1) == pytest.approx(2e-9)
    words = CLOCK.pulse().removeprefix("pulse(").removesuffix(")").split()
    delay, rise, fall, width, period = (float(word) for word in words[2:])
    assert delay + rise / 2 == pytest.approx(CLOCK.rise(1))
    assert delay + rise + width + fall / 2 == pytest.approx(CLOCK.fall(1))
    assert period == CLOCK.period


def test_operates_base():
    assert operates(operation_table(), CLOCK, OPERATION_CYCLES, VDD) == (True, "operates")


@pytest.mark.parametrize("cycle", [1, OPERATION_CYCLES])
@pytest.mark.parametrize("levels, message", [
    ({"z_peak": 0.899}, "Z stays below 0.9 VDD in evaluation {k}"),
    ({"z_ready": 0.1001}, "Z is not below 0.1 VDD before rising edge {next}"),
    ({"dyn_ready": 0.8999}, "DYN is not above 0.9 VDD before rising edge {next}"),
    ({"zb_peak": 0.1001}, "the noise vector at Vn = 0 takes Z to 0.1 VDD"),
])
def test_operates_just_past_limit(levels, message, cycle):
    ok, why = operates(operation_table(cycle, **levels), CLOCK, OPERATION_CYCLES, VDD)
    assert not ok
    assert why == message.format(k=cycle, next=cycle + 1)


@pytest.mark.parametrize("cycle", [1, OPERATION_CYCLES])
@pytest.mark.parametrize("levels", [{"z_peak": 0.901}, {"z_ready": 0.0999}, {"dyn_ready": 0.9001}, {"zb_peak": 0.0999}])
def test_operates_just_inside_limit(levels, cycle):
    assert operates(operation_table(cycle, **levels), CLOCK, OPERATION_CYCLES, VDD) == (True, "operates")


def test_operates_evaluation_past_table():
    table = operation_table()
    short = table["time"] <= CLOCK.fall(OPERATION_CYCLES) - 100e-12
    assert not verdict({name: values[short] for name, values in table.items()})


def test_operates_precharge_past_table():
    table = operation_table()
    short = table["time"] <= CLOCK.fall(OPERATION_CYCLES) + 500e-12
    assert not verdict({name: values[short] for name, values in table.items()})


# noise margin search

def margin_probe(margin, high=VDD):
    calls = []

    def peak_at(vn):
        calls.append(vn)
        return high if vn >= margin else 0.0

    return peak_at, calls


@pytest.mark.parametrize("dyn, z, expected", [
    (0.9001 * VDD, 0.0, True),
    (0.8999 * VDD, 0.0, False),
    (VDD, 0.0999 * VDD, True),
    (VDD, 0.1001 * VDD, False),
])
def test_holds_high(dyn, z, expected):
    assert bench.holds_high(dyn, z, VDD) is expected


def test_ugnm_search_brackets_margin():
    peak_at, calls = margin_probe(0.35)
    result = ugnm_search(peak_at, VDD)
    assert 0.35 - 0.001 < result <= 0.35

    scan = [SCAN_START + k * SCAN_STEP for k in range(4)]
    assert calls[:4] == pytest.approx(scan)
    assert len(calls) == len(scan) + BISECTIONS


def test_ugnm_search_just_above_start():
    peak_at, _ = margin_probe(0.0505)
    assert SCAN_START <= ugnm_search(peak_at, VDD) <= 0.0505


def test_ugnm_search_below_start():
    peak_at, calls = margin_probe(0.0495)
    assert ugnm_search(peak_at, VDD) == 0.0
    assert calls == [SCAN_START]


def test_ugnm_search_never_reached():
    peak_at, calls = margin_probe(2 * VDD)
    with pytest.raises(MeasurementError, match="stays below the noise level"):
        ugnm_search(peak_at, VDD)
    assert max(calls) < VDD


def test_ugnm_search_peak_just_below_level():
    def peak_at(vn):
        return vn - 1e-6

    with pytest.raises(MeasurementError):
        ugnm_search(peak_at, VDD)


# fmax search

def period_probe(works):
    calls = []

    def works_at(period):
        calls.append(period)
        return works(period)

    return works_at, calls


def test_fmax_search_finds_period():
    works_at, calls = period_probe(lambda period: period >= 0.9e-9)
    rate = fmax_search(works_at)
    assert 1 / rate == pytest.approx(0.9e-9, rel=0.01)
    assert 1 / rate >= 0.9e-9
    assert any(period == pytest.approx(1 / rate, rel=1e-12) for period in calls)


def test_fmax_search_nothing_passes():
    works_at, calls = period_probe(lambda period: False)
    assert fmax_search(works_at) == 0.0
    assert calls[-1] == FMAX_PERIODS[1]
    assert len(calls) == FMAX_STEPS + 1


def test_fmax_search_only_slow_end_passes():
    works_at, _ = period_probe(lambda period: period >= FMAX_PERIODS[1])
    assert fmax_search(works_at) == pytest.approx(1 / FMAX_PERIODS[1])


def test_fmax_search_everything_passes():
    works_at, calls = period_probe(lambda period: True)
    assert fmax_search(works_at) == pytest.approx(1 / 0.2037e-9, rel=1e-3)
    assert len(calls) == FMAX_STEPS


@pytest.mark.parametrize("p0", [0.21e-9, 0.9e-9, 3.9e-9])
def test_fmax_search_periods_in_range(p0):
    works_at, calls = period_probe(lambda period: period >= p0)
    fmax_search(works_at)
    assert all(FMAX_PERIODS[0] <= period <= FMAX_PERIODS[1] for period in calls)


# worst side state

def test_slowest_both_orders():
    assert slowest({"leg0": 30e-12, "leg15": 45e-12}) == ("leg15", 45e-12)
    assert slowest({"leg0": 45e-12, "leg15": 30e-12}) == ("leg0", 45e-12)


def test_slowest_empty():
    with pytest.raises(MeasurementError, match="no side state"):
        slowest({})


# keeper-time delay

def state(tkeeper, z90):
    return {"tkeeper": tkeeper, "z90": z90}


def test_tkeeper_margin_both_orders():
    wide, narrow = ("leg0", state(330e-12, 260e-12)), ("leg0_d1", state(330e-12, 272e-12))
    assert tkeeper_margin(dict([wide, narrow])) == ("leg0_d1", pytest.approx(58e-12))
    assert tkeeper_margin(dict([narrow, wide])) == ("leg0_d1", pytest.approx(58e-12))


@pytest.mark.parametrize("side", [{}, None])
def test_tkeeper_margin_no_states(side):
    with pytest.raises(MeasurementError, match="no side state"):
        tkeeper_margin(side)


def test_tkeeper_margin_just_below_zero():
    name, margin = tkeeper_margin({"leg0": state(300e-12, 250e-12), "leg15_d1": state(299.9e-12, 300e-12)})
    assert name == "leg15_d1"
    assert margin < 0
    assert margin == pytest.approx(-0.1e-12, abs=1e-16)


def test_ugnm_loss_is_conventional_minus_conditional():
    assert ugnm_loss(0.3875, 0.3700) == pytest.approx(0.0175)
    assert ugnm_loss(0.3700, 0.3875) == pytest.approx(-0.0175)


CLKD_FALL = CLOCK.rise(3) + 300e-12
CLKD_RISE = CLOCK.fall(3) + 100e-12


def delay_table(low=0.0, high=VDD):
    """CLKD_N at VDD / 2 falling 330 ps after rising edge 3, and at 0.9 VDD rising 280 ps after falling edge 3."""
    t = grid(CLOCK.fall(4))
    points = [(0.0, high), (CLKD_FALL, high), (CLKD_FALL + 60e-12, low), (CLKD_RISE, low),
              (CLKD_RISE + 200e-12, high), (t[-1], high)]
    return {"time": t, "v(clkd_n_a)": trace(t, points)}


def test_keeper_and_recovery_time():
    table = delay_table()
    assert keeper_time(table, CLOCK, 3, "v(clkd_n_a)", VDD) == pytest.approx(330e-12, abs=1e-15)
    assert recovery_time(table, CLOCK, 3, "v(clkd_n_a)", VDD) == pytest.approx(280e-12, abs=1e-15)


def test_keeper_time_clkd_n_never_falls():
    with pytest.raises(MeasurementError, match="does not fall"):
        keeper_time(delay_table(low=VDD), CLOCK, 3, "v(clkd_n_a)", VDD)


def test_recovery_time_short_of_90_percent():
    with pytest.raises(MeasurementError, match="does not rise"):
        recovery_time(delay_table(high=0.899 * VDD), CLOCK, 3, "v(clkd_n_a)", VDD)


def test_keeper_time_garbled_or_missing():
    table = delay_table()
    table["v(clkd_n_a)"][1000] = np.nan
    with pytest.raises(MeasurementError, match="not a number"):
        keeper_time(table, CLOCK, 3, "v(clkd_n_a)", VDD)
    with pytest.raises(MeasurementError, match="no column v\\(clkd_n_b\\)"):
        keeper_time(delay_table(), CLOCK, 3, "v(clkd_n_b)", VDD)


def test_recovery_time_garbled_or_missing():
    table = delay_table()
    table["v(clkd_n_a)"][round((CLKD_RISE + 100e-12) / 1e-12)] = np.inf
    with pytest.raises(MeasurementError, match="not a number"):
        recovery_time(table, CLOCK, 3, "v(clkd_n_a)", VDD)
    del table["time"]
    with pytest.raises(MeasurementError, match="no column time"):
        recovery_time(table, CLOCK, 3, "v(clkd_n_a)", VDD)


# tree leakage

def brute_force_tree(power):
    """Every select and data word of a 16:1 tree of five mux4."""
    power = np.asarray(power, dtype=float)
    data = np.arange(1 << 16)
    nibbles = [(data >> (4 * cell)) & 15 for cell in range(4)]
    best = -np.inf
    for select in range(16):
        first, second = select & 3, select >> 2
        seen = sum(((nibble >> first) & 1) << cell for cell, nibble in enumerate(nibbles))
        total = power[second][seen] + sum(power[first][nibble] for nibble in nibbles)
        best = max(best, total.max())
    return best


def test_tree_worst_leakage_random():
    power = np.random.default_rng(1).uniform(0.5e-9, 3e-9, (4, 16))
    assert tree_worst_leakage(power, MUX4_OUTPUT) == pytest.approx(brute_force_tree(power), rel=1e-12)


@pytest.mark.parametrize("greater, lesser", [((1, 5), (3, 12)), ((3, 12), (1, 5))])
def test_tree_worst_leakage_moving_entry(greater, lesser):
    power = np.full((4, 16), 1e-9)
    power[greater] = 5e-9
    power[lesser] = 4e-9
    worst = tree_worst_leakage(power, MUX4_OUTPUT)
    assert worst == pytest.approx(brute_force_tree(power), rel=1e-12)
    assert worst >= 5e-9 + 4e-9


def test_tree_worst_leakage_not_a_mux4():
    output = [row[:] for row in MUX4_OUTPUT]
    output[2][6] ^= 1
    with pytest.raises(MeasurementError, match="gives X"):
        tree_worst_leakage(np.ones((4, 16)), output)


def test_tree_worst_leakage_wrong_shape():
    with pytest.raises(MeasurementError, match="4 by 16"):
        tree_worst_leakage(np.ones((4, 15)), [row[:15] for row in MUX4_OUTPUT])
    with pytest.raises(MeasurementError, match="4 by 16"):
        tree_worst_leakage(np.ones((4, 16)), MUX4_OUTPUT[:3])


# energy

CAPACITANCE = 10e-15
SUPPLY_CURRENT = 10e-6


def energy_table(clock_sign=1.0):
    """The clock drives a capacitor; i(vclk) is the current into the source's positive terminal."""
    t = grid(CLOCK.fall(OPERATION_CYCLES) + CLOCK.period / 2)
    points = [(0.0, 0.0)]
    for k in range(1, OPERATION_CYCLES + 1):
        points += [(CLOCK.rise(k) - HALF_EDGE, 0.0), (CLOCK.rise(k) + HALF_EDGE, VDD),
                   (CLOCK.fall(k) - HALF_EDGE, VDD), (CLOCK.fall(k) + HALF_EDGE, 0.0)]
    points.append((t[-1], 0.0))
    clk = trace(t, points)
    alternating = np.where(np.arange(len(t)) // 100 % 2, 1e-6, -1e-6)
    return {
        "time": t,
        "i(vvdd)": np.full_like(t, -SUPPLY_CURRENT),
        "v(clk)": clk,
        "i(vclk)": -clock_sign * CAPACITANCE * np.gradient(clk, t),
        "v(a_rs1)": np.zeros_like(t),
        "i(va_rs1)": alternating,
        "v(a_d0)": np.full_like(t, VDD),
        "i(va_d0)": np.full_like(t, -1e-6),
        "v(a_d1)": np.full_like(t, VDD),
        "i(va_d1)": alternating,
    }


SOURCES = {"vclk": "clk", "va_rs1": "a_rs1", "va_d0": "a_d0", "va_d1": "a_d1"}
WINDOW = (CLOCK.fall(0), CLOCK.fall(OPERATION_CYCLES))


def energy(table, sources=SOURCES):
    return energy_per_cycle(table, "vvdd", sources, VDD, *WINDOW, OPERATION_CYCLES)


def test_driving_high():
    v = np.array([0.0, 0.0, 0.6, 1.2, 1.2, 0.6, 0.0, 0.0])
    expected = [False, True, True, True, False, False, False, False]
    assert driving_high(v, VDD).tolist() == expected


def test_energy_clock_charge():
    _, given = energy(energy_table())
    charge = CAPACITANCE * VDD**2 * 1e15
    assert given["vclk"] == pytest.approx(charge, rel=0.01)
    assert abs(given["vclk"] - 2 * charge) > 0.5 * charge
    assert given["vclk"] > 0.5 * charge


def test_energy_clock_sign_swapped():
    _, given = energy(energy_table(clock_sign=-1.0))
    assert given["vclk"] == pytest.approx(0.0, abs=1e-6)


def test_energy_total_is_supply_plus_sources():
    total, given = energy(energy_table())
    supply = VDD * SUPPLY_CURRENT * CLOCK.period * 1e15
    assert total == pytest.approx(supply + sum(given.values()), rel=1e-9)
    assert total - given["vclk"] - given["va_d0"] - given["va_d1"] == pytest.approx(supply, rel=1e-9)


def test_energy_supply_only():
    total, given = energy(energy_table(), {})
    assert given == {}
    assert total == pytest.approx(VDD * SUPPLY_CURRENT * CLOCK.period * 1e15, rel=1e-9)


def test_energy_source_held_low():
    _, given = energy(energy_table())
    assert given["va_rs1"] == 0.0


def test_energy_source_held_high():
    _, given = energy(energy_table())
    assert given["va_d0"] == pytest.approx(VDD * 1e-6 * CLOCK.period * 1e15, rel=1e-9)

    # the alternating current gives out charge for half of the window
    assert given["va_d1"] == pytest.approx(VDD * 1e-6 * CLOCK.period * 1e15 / 2, rel=0.01)


# waveform and log files

GOOD_WAVE = "time V(Z_A)\n0 0\n1e-12 0.6\n2e-12 1.2\n"


def test_read_table_good(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(GOOD_WAVE)
    table = read_table(path)
    assert set(table) == {"time", "v(z_a)"}
    assert isinstance(table["v(z_a)"], np.ndarray)
    assert table["time"].tolist() == [0, 1e-12, 2e-12]
    assert table["v(z_a)"].tolist() == [0, 0.6, 1.2]


def test_read_table_missing(tmp_path):
    with pytest.raises(SimulationError, match="was not written"):
        read_table(tmp_path / "wave.txt")


@pytest.mark.parametrize("text, message", [
    ("time v(z)\n0 0\n", "fewer than two points"),
    ("time v(z)\n", "fewer than two points"),
    ("time v(z)\n0 0\n1e-12 0.6 0.7\n", "3 columns where the header names 2"),
    ("time v(z)\n0 0\n1e-12\n", "1 columns where the header names 2"),
    ("time v(z)\n0 0\n1e-12 0.6x\n", "cannot read"),
    ("time v(z)\n0 0\n1e-12 nan\n", "not a number"),
    ("time v(z)\n0 0\n1e-12 inf\n", "not a number"),
    ("time v(z)\n0 0\n2e-12 0.6\n1e-12 1.2\n", "does not rise"),
    ("time v(z)\n0 0\n1e-12 0.6\n1e-12 1.2\n", "does not rise"),
])
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        read_table(path)


def test_read_values():
    log = "Circuit: * demo\n  wikeep p = 1.5E-09  \nwikeep-done\n"
    assert read_values(log) == {"p": 1.5e-9}


def test_read_values_garbled():
    with pytest.raises(SimulationError, match="cannot read the value"):
        read_values("wikeep p = abc")


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_read_values_not_a_number(word):
    with pytest.raises(SimulationError):
        read_values(f"wikeep p = {word}")


def test_subckt_ports_continuation(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".SUBCKT demo A B\n+ Z VDD\n+ VSS\nr1 A Z 1k\n.ends\n.subckt other X VDD VSS\n.ends\n")
    assert subckt_ports(path) == {"demo": ["A", "B", "Z", "VDD", "VSS"], "other": ["X", "VDD", "VSS"]}


def test_subckt_ports_none(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* no cells\nr1 a b 1k\n")
    with pytest.raises(SimulationError, match="holds no .subckt"):
        subckt_ports(path)


def test_subckt_ports_without_ports(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt demo\n.ends\n")
    with pytest.raises(SimulationError, match="without ports"):
        subckt_ports(path)


# ngspice runs

def divider_deck(threads="set num_threads=1", mark=True, second="r2 b 0 1k"):
    lines = ["* divider", "v1 a 0 2", "r1 a b 1k", second, ".control", threads, "op",
             "let vb = v(b)", "echo wikeep v = $&vb"]
    if mark:
        lines.append(f"echo {MARK}")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def test_simulate_divider(tmp_path):
    run = simulate(divider_deck(), tmp_path / "divider")
    assert run.values == {"v": 1.0}
    assert run.value("v") == 1.0
    assert (tmp_path / "divider" / "ngspice.out").read_text() == run.log
    with pytest.raises(SimulationError, match="printed no value"):
        run.value("power")


def test_simulate_without_single_thread(tmp_path):
    folder = tmp_path / "divider"
    with pytest.raises(SimulationError, match="set num_threads=1"):
        simulate(divider_deck(threads="set num_threads=4"), folder)
    assert not (folder / "ngspice.out").exists()


def test_simulate_sixteen_threads(tmp_path):
    with pytest.raises(SimulationError, match="set num_threads=1"):
        simulate(divider_deck(threads="set num_threads=16"), tmp_path / "divider")


def test_simulate_without_mark(tmp_path):
    with pytest.raises(SimulationError, match="did not reach its end"):
        simulate(divider_deck(mark=False), tmp_path / "divider")


def test_simulate_deck_error(tmp_path):
    with pytest.raises(SimulationError):
        simulate(divider_deck(second="x2 b 0 nosuch"), tmp_path / "divider")


# context and command line

@pytest.fixture
def context(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt demo A Z VDD VSS\nr1 A Z 1k\n.ends\n")
    return Context(tmp_path / "header.spice", netlist, tmp_path / "runs", VDD)


def test_instance(context):
    assert context.instance("a", "demo", {"A": "in", "Z": "z_a"}) == "xa in z_a vdd 0 demo"


def test_instance_unmapped_port(context):
    with pytest.raises(MeasurementError, match="no node for port Z"):
        context.instance("a", "demo", {"A": "in"})


def test_instance_unknown_cell(context):
    with pytest.raises(MeasurementError, match="no subcircuit nokit_inv"):
        context.instance("a", "nokit_inv", {"A": "in", "Z": "out"})


def test_run_label_used_twice(context):
    context.header.write_text("* no models\n.param vdd=1.2\n")
    body = [context.instance("a", "demo", {"A": "vdd", "Z": "z_a"}), "r2 z_a 0 1k"]
    control = ["op", "let z = v(z_a)", "echo wikeep z = $&z"]
    first = context.run("divider", "first", body, control)
    second = context.run("divider", "second", body, control)
    assert first.folder.name == "divider" and second.folder.name == "divider_2"
    assert first.value("z") == second.value("z") == pytest.approx(0.6)
    assert context.runs == 2


def test_main_without_signoff(monkeypatch, capsys):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["dmux16_conv"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bench dmux16_conv:" in captured.err
    assert "SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD not set" in captured.err


def test_main_kdly_that_never_falls(monkeypatch, capsys, tmp_path):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    netlist = tmp_path / "stuck.spice"
    netlist.write_text(".subckt wikeep_kdly_1 CLK CLKD_N VDD VSS\nr1 CLKD_N VDD 1k\nr2 CLK VSS 1meg\n.ends\n")
    argv = ["kdly", "--corner", "tt", "--netlist", str(netlist), "--extracted", str(tmp_path / "none"),
            "--out", str(tmp_path / "out")]
    assert bench.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "v(clkd_n_a) does not fall after rising edge 3" in captured.err


def test_main_unknown_corner(monkeypatch, capsys, tmp_path):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["dmux16_conv", "--corner", "nokit", "--out", str(tmp_path)]) == 1
    assert "has no corner nokit" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# input vectors

DMUX = Dmux("wikeep_dmux16_conv_1", 16)
LEGS = range(16)


def test_delay_vector():
    levels = DMUX.delay_vector()
    assert levels["RS0"] == levels["D0"] == "vdd"
    assert all(value == 0 for pin, value in levels.items() if pin not in ("RS0", "D0"))
    assert set(levels) == {f"RS{leg}" for leg in LEGS} | {f"D{leg}" for leg in LEGS}


def test_noise_vector():
    levels = DMUX.noise_vector(0.2)
    assert all(levels[f"RS{leg}"] == 0.2 for leg in LEGS)
    assert all(levels[f"D{leg}"] == "vdd" for leg in LEGS)


def test_cell_lists():
    assert bench.BENCHES["dmux16_conv"].cells == ["wikeep_dmux16_conv_1", "sg13g2_mux4_1"]
    assert bench.BENCHES["dmux16_cond"].cells == [
        "wikeep_dmux16_cond_1", "wikeep_kdly_1", "wikeep_dmux16_conv_1", "sg13g2_mux4_1"]
    assert bench.BENCHES["kdly"].cells == ["wikeep_kdly_1"]


def test_standalone_cell_missing(tmp_path):
    netlist = tmp_path / "schematic.spice"
    netlist.write_text(".subckt wikeep_kdly_1 CLK CLKD_N VDD VSS\n.ends\n")
    with pytest.raises(MeasurementError, match="wikeep_dmux16_cond_1.spice is missing"):
        bench.standalone_context(bench.BENCHES["dmux16_cond"], "tt", tmp_path / "out", tmp_path, [netlist])


def test_dut_with_delay_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cond CLK CLKD_N RS0 D0 Z VDD VSS\n.ends\n"
                       ".subckt wikeep_kdly_1 CLK CLKD_N VDD VSS\n.ends\n")
    ctx = Context(tmp_path / "header.spice", netlist, tmp_path / "runs", VDD)
    lines, sources = bench.dut(ctx, Dmux("cond", 1, delay="wikeep_kdly_1"), "a", {"RS0": "vdd", "D0": "vdd"})
    assert lines[2:] == [
        "ekd_a_vdd kd_a_vdd 0 vdd 0 1",
        "ekd_a_clk kd_a_clk 0 clk 0 1",
        "xkd_a kd_a_clk clkd_n_a kd_a_vdd 0 wikeep_kdly_1",
        "xa clk clkd_n_a a_rs0 a_d0 z_a vdd 0 cond",
        f"xload_a 0 z_a 0 0 {bench.LOAD}",
    ]
    assert sources == {"va_rs0": "a_rs0", "va_d0": "a_d0"}


def test_side_states():
    states = dict(DMUX.side_states())
    assert list(states) == ["leg0", "leg0_d1", "leg15", "leg15_d1"]
    for selected in (0, 15):
        for name, others in ((f"leg{selected}", 0), (f"leg{selected}_d1", "vdd")):
            levels = states[name]
            assert levels[f"RS{selected}"] == levels[f"D{selected}"] == "vdd", name
            assert all(levels[f"RS{leg}"] == 0 for leg in LEGS if leg != selected), name
            assert all(levels[f"D{leg}"] == others for leg in LEGS if leg != selected), name


# side states of the split cell, per dynamic node

SPLIT = bench.BENCHES["dmux16_split2"]


def test_split_side_states_take_each_end_of_each_node():
    states = dict(SPLIT.side_states())
    assert list(states) == ["leg0", "leg0_d1", "leg7", "leg7_d1", "leg8", "leg8_d1", "leg15", "leg15_d1"]
    assert SPLIT.halves() == [list(range(8)), list(range(8, 16))]
    for selected in (0, 7, 8, 15):
        levels = states[f"leg{selected}_d1"]
        assert levels[f"RS{selected}"] == levels[f"D{selected}"] == "vdd"
        assert all(levels[f"RS{leg}"] == 0 and levels[f"D{leg}"] == "vdd" for leg in LEGS if leg != selected)
    assert bench.check_side_states(SPLIT, SPLIT.side_states()) == SPLIT.side_states()


def test_conventional_side_states_pass_their_own_check():
    assert bench.check_side_states(DMUX, DMUX.side_states()) == DMUX.side_states()


@pytest.mark.parametrize("drop", ["leg7", "leg8_d1", "leg15"])
def test_split_side_states_missing_an_end_leg_fail(drop):
    states = [(name, levels) for name, levels in SPLIT.side_states() if name != drop]
    with pytest.raises(MeasurementError, match=f"miss {drop}$"):
        bench.check_side_states(SPLIT, states)


def test_conventional_side_states_do_not_cover_the_split_cell():
    states = [(name, SPLIT.vector(selected=leg, unselected_d=high)) for leg in (0, 15) for high in (False, True)
              for name in [f"leg{leg}" + ("_d1" if high else "")]]
    with pytest.raises(MeasurementError, match="miss leg7, leg7_d1, leg8, leg8_d1"):
        bench.check_side_states(SPLIT, states)


def test_garbled_side_states_fail():
    two = SPLIT.vector(selected=0)
    two["RS8"] = two["D8"] = "vdd"
    with pytest.raises(MeasurementError, match="exactly one leg"):
        bench.check_side_states(SPLIT, [("two_legs", two)])
    off = SPLIT.vector(selected=7)
    off["D7"] = 0
    with pytest.raises(MeasurementError, match="exactly one leg"):
        bench.check_side_states(SPLIT, [("data_off", off)])
    mixed = SPLIT.vector(selected=8)
    mixed["D3"] = "vdd"
    with pytest.raises(MeasurementError, match="neither all at 0 nor all at 1"):
        bench.check_side_states(SPLIT, [("mixed", mixed)])
    with pytest.raises(MeasurementError, match="miss leg0"):
        bench.check_side_states(SPLIT, [])


def test_legs_that_do_not_split_over_the_nodes_fail():
    with pytest.raises(MeasurementError, match="do not split"):
        Dmux("nocell", 6, nodes=("dyn0", "dyn1", "dyn2", "dyn3")).side_states()


def test_operation_checks_every_dynamic_node():
    good, bad = operation_table()["v(xa.dyn)"], operation_table(dyn_ready=0.8)["v(xa.dyn)"]
    table = operation_table()
    del table["v(xa.dyn)"]
    nodes = ("dyn0", "dyn1")
    for late in nodes:
        table.update({f"v(xa.{node})": bad if node == late else good for node in nodes})
        ok, why = operates(table, CLOCK, OPERATION_CYCLES, VDD, nodes)
        assert not ok and why.startswith(f"{late.upper()} is not above 0.9 VDD"), late
    table.update({f"v(xa.{node})": good for node in nodes})
    assert operates(table, CLOCK, OPERATION_CYCLES, VDD, nodes) == (True, "operates")


class StallingContext:
    """Stands in for a Context: the first transient fails with the given message, later ones pass."""

    def __init__(self, message):
        self.message = message
        self.analyses = []

    def instance(self, name, cell, nodes):
        return f"x{name} {cell}"

    def transient(self, label, title, body, analysis, saves):
        self.analyses.append((label, analysis))
        if len(self.analyses) == 1:
            raise SimulationError(self.message)
        return {"time": np.array([0.0, 1.0])}


def test_held_run_retries_a_stalled_step_with_a_bounded_one():
    ctx = StallingContext("runs/held_232.812mV: ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 4.7e-09")
    bench.held(ctx, SPLIT, 0.2328, "held_232.812mV")
    assert [label for label, _ in ctx.analyses] == ["held_232.812mV", "held_232.812mV_bounded"]
    assert ctx.analyses[0][1].split() == ["tran", "5e-09", "1.001e-06"]
    assert ctx.analyses[1][1].split() == ["tran", "5e-09", "1.001e-06", "0", "5e-10"]


def test_held_run_passes_on_other_errors():
    ctx = StallingContext("runs/held: ngspice exited with status 1")
    with pytest.raises(SimulationError, match="status 1"):
        bench.held(ctx, SPLIT, 0.2328, "held")
    assert len(ctx.analyses) == 1
