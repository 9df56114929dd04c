import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from wikeep import bench
from wikeep.cells import kdly
from wikeep.spice import run as spice
from wikeep.spice import wave

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
DMUX = bench.BENCHES["dmux16_conv"]
COND = bench.BENCHES["dmux16_cond"]
SPLIT = bench.BENCHES["dmux16_split2"]


def context(tmp_path_factory, corner, setup=DMUX):
    for cell in setup.cells:
        assert (EXTRACTED / f"{cell}.spice").is_file(), f"{cell} is not extracted; make test runs signoff extract first"
    return bench.standalone_context(setup, corner, tmp_path_factory.mktemp(corner), EXTRACTED)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return context(tmp_path_factory, "tt")


@pytest.fixture(scope="module")
def fs(tmp_path_factory):
    return context(tmp_path_factory, "fs")


@pytest.fixture(scope="module")
def tt_cond(tmp_path_factory):
    return context(tmp_path_factory, "tt", COND)


@pytest.fixture(scope="module")
def tt_split(tmp_path_factory):
    return context(tmp_path_factory, "tt", SPLIT)


def rerun(ctx, label, new_label, analysis, measures):
    """The deck of an earlier run with another analysis line and ngspice's own measurements."""
    deck = (ctx.folder / label / "deck.sp").read_text()
    deck, count = re.subn(r"^tran .*$", analysis, deck, flags=re.MULTILINE)
    assert count == 1
    lines = []
    for name, text in measures.items():
        lines += [f"meas tran {name} {text}", f"echo wikeep {name} = $&{name}"]
    deck = deck.replace(f"echo {spice.MARK}", "\n".join(lines + [f"echo {spice.MARK}"]))
    return spice.simulate(deck, ctx.folder / new_label).values


def capacitor_context(tmp_path, cell):
    netlist = CASES / "capacitor_cells.spice"
    header = tmp_path / "header.spice"
    header.write_text(spice.kit_header("tt", 1.2, 25))
    ctx = bench.Context(header, netlist, tmp_path / "runs", 1.2)
    clock = bench.Clock(bench.PERIOD)
    body = [f"vclk clk 0 {clock.pulse()}", ctx.instance("a", cell, {"CLK": "clk", "Z": "z_a"})]
    table = ctx.transient("capacitor", cell, body, f"tran 10p {clock.fall(bench.CYCLES):.6g}",
                          ["v(z_a)", "i(vvdd)", "v(clk)", "i(vclk)"])
    first = bench.FIRST_ENERGY_CYCLE
    cycles = bench.CYCLES - first + 1
    return bench.energy_per_cycle(table, "vvdd", {"vclk": "clk"}, 1.2, clock.fall(first - 1), clock.fall(bench.CYCLES), cycles)


# energy

def test_capacitor_switched_from_vdd(tmp_path):
    energy, given = capacitor_context(tmp_path, "wikeep_capswitch")
    expected = 34e-15 * 1.2**2 * 1e15
    assert energy == pytest.approx(expected, rel=0.01)
    assert given["vclk"] == pytest.approx(0, abs=0.01)


def test_capacitor_on_the_clock(tmp_path):
    energy, given = capacitor_context(tmp_path, "wikeep_clockcap")
    expected = 20e-15 * 1.2**2 * 1e15
    assert given["vclk"] == pytest.approx(expected, rel=0.01)
    assert energy == pytest.approx(expected, rel=0.02)


def test_clock_energy_against_pin_charge(tt):
    figures = bench.cycles(tt, DMUX, DMUX.delay_vector(), "clock_energy")
    clock = bench.Clock(bench.PERIOD)
    half = clock.edge / 2
    first = bench.FIRST_ENERGY_CYCLE
    measures = {f"q{k}": f"integ i(vclk) from={clock.rise(k) - half:.6g} to={clock.fall(k) - half:.6g}"
                for k in range(first, bench.CYCLES + 1)}
    values = rerun(tt, "clock_energy", "clock_charge", f"tran 10p {clock.fall(bench.CYCLES):.6g}", measures)
    charge = -sum(values[name] for name in measures) / len(measures)
    assert figures["clock_fj"] == pytest.approx(charge * tt.vdd * 1e15, rel=0.03)


# delay

def edge_measures(vdd):
    """ngspice's own CLK-to-Z measurements of cycle FIRST_ENERGY_CYCLE, as the bench takes them."""
    half = vdd / 2
    k = bench.FIRST_ENERGY_CYCLE
    return {
        "delay": f"trig v(clk) val={half} rise={k} targ v(z_a) val={half} rise={k}",
        "precharge": f"trig v(clk) val={half} fall={k} targ v(z_a) val={half} fall={k}",
        "z90": f"trig v(clk) val={half} rise={k} targ v(z_a) val={0.9 * vdd} rise={k}",
    }


DENSE = f"tran 1p {bench.Clock(bench.PERIOD).fall(bench.CYCLES):.6g} 0 1p"


def test_delay_against_dense_run(tt):
    figures = bench.cycles(tt, DMUX, DMUX.delay_vector(), "delay_sparse")
    measures = edge_measures(tt.vdd)
    values = rerun(tt, "delay_sparse", "delay_dense", DENSE, measures)
    for name in measures:
        assert figures[name] == pytest.approx(values[name], abs=2e-12), name


def test_split_delay_through_the_second_node_against_dense_run(tt_split):
    """Leg 8 discharges DYN1, which drives the NMOS next to Z and the other half's PMOS of the NAND2."""
    figures = bench.cycles(tt_split, SPLIT, SPLIT.vector(selected=8, unselected_d=True), "split_sparse")
    clock, k = bench.Clock(bench.PERIOD), bench.FIRST_ENERGY_CYCLE
    measures = {
        **edge_measures(tt_split.vdd),
        "dyn1": f"trig v(clk) val={tt_split.vdd / 2} rise={k} targ v(xa.dyn1) val={tt_split.vdd / 2} fall={k}",
        "dyn0": f"max v(xa.dyn0) from={clock.rise(k):.6g} to={clock.fall(k):.6g}",
    }
    values = rerun(tt_split, "split_sparse", "split_dense", DENSE, measures)
    for name in ("delay", "precharge", "z90"):
        assert figures[name] == pytest.approx(values[name], abs=2e-12), name

    # DYN1 falls ahead of Z, and DYN0 stays up
    assert 0 < values["dyn1"] < values["delay"]
    assert values["dyn0"] > 0.9 * tt_split.vdd


def test_split_leakage_holds_both_nodes(tt_split):
    check_leakage_against_held(tt_split, SPLIT, "split_held_leakage")


def test_reference_delay_against_dense_run(tt):
    ref = bench.reference(tt)
    half = tt.vdd / 2

    # D0 rises at 1, 5 and 9 ns and falls at 3, 7 and 11 ns; the bench takes the edges at 5 and 7 ns
    measures = {
        "rise": f"trig v(d0) val={half} rise=2 targ v(x) val={half} rise=2",
        "fall": f"trig v(d0) val={half} fall=2 targ v(x) val={half} fall=2",
    }
    values = rerun(tt, "reference", "reference_dense", "tran 1p 8n 0 1p", measures)
    for name in measures:
        assert ref[name] == pytest.approx(values[name], abs=2e-12), name


def test_slowest_side_state_is_slower_than_the_delay_vector(tt):
    delay = bench.cycles(tt, DMUX, DMUX.delay_vector(), "side_leg0")
    slow = bench.cycles(tt, DMUX, DMUX.vector(selected=0, unselected_d=True), "leg0_d1")
    assert slow["delay"] > delay["delay"] + 5e-12
    assert slow["z90"] > delay["z90"] + 5e-12


def crossings(t, y, level, rising):
    """Every time at which y passes level in one direction, placed linearly between the two samples."""
    before, after = y[:-1], y[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before >= level) & (after < level))
    return t[hits] + (level - before[hits]) * (t[hits + 1] - t[hits]) / (after[hits] - before[hits])


def test_keeper_time_and_z90_from_waveform(tt_cond):
    figures = bench.cycles(tt_cond, COND, COND.delay_vector(), "keeper_time", kdly_share=True)
    path = tt_cond.folder / "keeper_time" / "wave.txt"
    names = path.read_text().split("\n", 1)[0].lower().split()
    data = np.loadtxt(path, skiprows=1)
    t, clk, clkd_n, z = (data[:, names.index(name)] for name in ("time", "v(clk)", "v(clkd_n_a)", "v(z_a)"))
    vdd, k = tt_cond.vdd, bench.FIRST_ENERGY_CYCLE

    # the bench measures from the ideal edge, so the simulated clock must pass VDD / 2 there
    edge = crossings(t, clk, vdd / 2, rising=True)[k - 1]
    assert edge == pytest.approx(bench.Clock(bench.PERIOD).rise(k), abs=1e-12)

    fall = crossings(t, clkd_n, vdd / 2, rising=False)
    high = crossings(t, z, 0.9 * vdd, rising=True)
    assert figures["tkeeper"] == pytest.approx(fall[fall > edge][0] - edge, abs=1e-12)
    assert figures["z90"] == pytest.approx(high[high > edge][0] - edge, abs=1e-12)


def test_kdly_times_from_dense_waveform(tmp_path_factory):
    line = bench.BENCHES["kdly"]
    ctx = context(tmp_path_factory, "tt", line)
    figures, _ = bench.measure_delay(ctx, line)
    rerun(ctx, "cycles", "kdly_dense", DENSE, {})

    path = ctx.folder / "kdly_dense" / "wave.txt"
    names = path.read_text().split("\n", 1)[0].lower().split()
    data = np.loadtxt(path, skiprows=1)
    t, clk, clkd_n = (data[:, names.index(name)] for name in ("time", "v(clk)", "v(clkd_n_a)"))
    assert np.all(np.diff(t) <= 1.001e-12)
    vdd, k = ctx.vdd, bench.FIRST_ENERGY_CYCLE

    # edge k of the simulated clock, not the bench's ideal edge
    rise = crossings(t, clk, vdd / 2, rising=True)[k - 1]
    fall = crossings(t, clk, vdd / 2, rising=False)[k - 1]
    low = crossings(t, clkd_n, vdd / 2, rising=False)
    high = crossings(t, clkd_n, 0.9 * vdd, rising=True)
    tkeeper = low[low > rise][0] - rise
    recovery = high[high > fall][0] - fall
    assert figures["tkeeper_ps"] == pytest.approx(tkeeper * 1e12, abs=1.0)
    assert figures["recovery_ps"] == pytest.approx(recovery * 1e12, abs=1.0)


def test_kdly_share_against_the_kdly_bench(tt_cond, tmp_path_factory):
    figures = bench.cycles(tt_cond, COND, COND.delay_vector(), "kdly_share", kdly_share=True)
    line = context(tmp_path_factory, "tt", bench.BENCHES["kdly"])
    alone, _ = bench.measure_delay(line, bench.BENCHES["kdly"])
    assert figures["kdly_fj"] == pytest.approx(alone["energy_fj"], rel=0.01)


def test_max_capacitance_covers_eight_pins(tt_cond):
    nodes = {pin: "0" for pin in COND.vector()}
    nodes.update(CLK="0", CLKD_N="pin", Z="z")
    body = ["vpin pin 0 pwl(0 0 1n 0 1.05n {vdd})", tt_cond.instance("a", COND.cell, nodes)]
    control = ["tran 5p 3n", "meas tran charge integ i(vpin) from=0.9n to=3n", f"let farad = -charge / {tt_cond.vdd:g}",
               "echo wikeep farad = $&farad"]
    pin = tt_cond.run("clkd_n_pin", "CLKD_N pin capacitance, charge over swing", body, control).value("farad")
    assert 0.2e-15 < pin < 3e-15
    assert kdly.FANOUT * pin + kdly.WIRE_UM * kdly.WIRE_PF_PER_UM * 1e-12 <= kdly.MAX_CAPACITANCE_PF * 1e-12


# noise margin, clock rate and leakage

def test_ugnm_against_fine_sweep(fs):
    ugnm = bench.ugnm_search(lambda vn: bench.held_peak(fs, DMUX, vn), fs.vdd)
    assert ugnm > 0.2
    below = [round(0.05 + 0.025 * k, 4) for k in range(int((ugnm - 0.05) / 0.025) + 1)] + [ugnm]
    above = ugnm + 0.001
    with ThreadPoolExecutor(max_workers=8) as pool:
        peaks = dict(zip(below + [above], pool.map(lambda vn: bench.held_peak(fs, DMUX, vn), below + [above])))
    for vn in below:
        assert peaks[vn] < vn, f"the peak of Z reaches {vn * 1000:.0f} mV, below the UGNM of {ugnm * 1000:.1f} mV"
    assert peaks[above] >= above


def test_fmax_against_period_sweep(tt):
    fmax = bench.fmax_search(lambda period: bench.operation(tt, DMUX, period)[0])
    shortest = 1 / fmax
    factors = [0.9, 0.97, 1.0, 1.03, 1.2, 2.0]
    with ThreadPoolExecutor(max_workers=8) as pool:
        works = dict(zip(factors, pool.map(lambda factor: bench.operation(tt, DMUX, shortest * factor)[0], factors)))
    assert works == {0.9: False, 0.97: False, 1.0: True, 1.03: True, 1.2: True, 2.0: True}


def check_leakage_against_held(ctx, setup, label):
    """The leakage state's power against the settled end of a held run with no noise."""
    power, hold, why_not = bench.leakage(ctx, setup)
    assert why_not == "" and hold > 0.99
    table, _, stop = bench.held(ctx, setup, 0.0, label)
    settled = ctx.vdd * wave.integral(table["time"], -table["i(vvdd)"], stop - bench.SETTLED, stop) / bench.SETTLED
    assert power == pytest.approx(settled, rel=0.05)


def test_leakage_against_held_transient(tt):
    check_leakage_against_held(tt, DMUX, "held_leakage")


def test_reference_leakage_against_whole_tree(tt):
    power, output = bench.mux4_states(tt)
    worst, inputs = bench.tree_worst_state(power, output)
    drives = {pin: "{vdd}" if bit else 0 for pin, bit in inputs.items()}
    lines, _ = bench.tree(tt, drives)
    run = tt.run("tree_worst", "five sg13g2_mux4_1 in the worst leakage state", lines,
                 ["op", "let power = -v(vdd) * i(vvdd)", "echo wikeep power = $&power"])
    assert run.value("power") == pytest.approx(worst, rel=0.01)


# a falling input during evaluation

def falling_d0(ctx, after):
    """Z and DYN at the end of the first evaluation when D0 falls this long after CLK rises."""
    clock = bench.Clock(bench.PERIOD)
    lines, _ = bench.dut(ctx, DMUX, "a", DMUX.delay_vector())
    fall = clock.rise(1) + after
    drop = f"pwl(0 {{vdd}} {fall - 25e-12:.6g} {{vdd}} {fall + 25e-12:.6g} 0)"
    lines = [re.sub(r"^(va_d0 a_d0 0) .*$", rf"\1 {drop}", line) for line in lines]
    stop = clock.fall(1) - clock.edge / 2
    table = ctx.transient(f"falling_d0_{after * 1e12:.0f}ps", "D0 falls during evaluation",
                          [f"vclk clk 0 {clock.pulse()}", *lines], f"tran 10p {stop:.6g}", ["v(z_a)", "v(a_d0)"])
    assert table["v(a_d0)"][-1] < 0.01
    return table["v(z_a)"][-1] / ctx.vdd


def test_late_falling_data_leaves_z_stale(tt):
    assert falling_d0(tt, 400e-12) > 0.9


def test_falling_data_leaves_z_between_levels(tt):
    assert 0.1 < falling_d0(tt, 110e-12) < 0.9
