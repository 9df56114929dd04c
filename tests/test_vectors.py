import re

import pytest

from wikeep import bench, config, vectors
from wikeep.vectors import VectorError

LEGS = 16
STEP = re.compile(r"^(CLK|RS[0-9]+|D[0-9]+)=([01])$")


def listed():
    return bench.Dmux("wikeep_dmux16_conv_1", LEGS).side_states()


def replay(steps, legs=LEGS):
    """The inputs after every step, each as (changes, levels); fails on an unknown pin or a garbled step."""
    levels = {"CLK": 0, **{f"{kind}{leg}": 0 for leg in range(legs) for kind in ("RS", "D")}}
    result = []
    for step in steps:
        changes = {}
        for word in step.split():
            match = STEP.match(word)
            assert match and match.group(1) in levels, f"cannot read {word!r} in {step!r}"
            assert match.group(1) not in changes, f"{match.group(1)} twice in {step!r}"
            changes[match.group(1)] = int(match.group(2))
        assert changes, "an empty step"
        before = dict(levels)
        levels.update(changes)
        result.append((before, changes, dict(levels)))
    return result


def data(levels):
    return {pin: value for pin, value in levels.items() if pin != "CLK"}


@pytest.fixture(scope="module")
def steps():
    return vectors.sequence(LEGS, listed())


def test_at_most_one_rs_at_every_step(steps):
    for index, (_, _, after) in enumerate(replay(steps)):
        assert sum(after[f"RS{leg}"] for leg in range(LEGS)) <= 1, f"step {index}"


def test_inputs_move_only_as_the_precharge_rule_allows(steps):
    for index, (before, changes, _) in enumerate(replay(steps)):
        assert all(before[pin] != value for pin, value in changes.items()), f"step {index} sets a pin to its own level"
        if "CLK" in changes:
            assert len(changes) == 1, f"step {index} moves CLK and another input together"
        elif before["CLK"]:
            assert all(changes.values()), f"step {index}: an input falls while CLK is high"


def test_every_listed_side_state_evaluates_and_precharges(steps):
    walked = replay(steps)
    rises = [data(before) for before, changes, _ in walked if changes.get("CLK") == 1]
    falls = [data(before) for before, changes, _ in walked if changes.get("CLK") == 0]
    for name, levels in listed():
        state = vectors.side_state(LEGS, name, levels)
        assert state in rises, f"no evaluation in {name}"
        assert state in falls, f"no precharge in {name}"


@pytest.mark.parametrize("unselected_d", [0, 1])
def test_every_pin_arrives_late(steps, unselected_d):
    walked = replay(steps)
    for leg in range(LEGS):
        for kind, other in (("RS", "D"), ("D", "RS")):
            pin = f"{kind}{leg}"
            found = [before for before, changes, _ in walked
                     if changes == {pin: 1} and before["CLK"] and before[f"{other}{leg}"]
                     and all(before[f"D{k}"] == unselected_d for k in range(LEGS) if k != leg)]
            assert found, f"{pin} never rises while CLK is high with the unselected D at {unselected_d}"


def test_every_pin_goes_up_and_down(steps):
    walked = replay(steps)
    for pin in walked[0][0]:
        assert any(changes.get(pin) == 1 for _, changes, _ in walked), f"{pin} never rises"
        assert any(changes.get(pin) == 0 for _, changes, _ in walked), f"{pin} never falls"


def test_random_part_is_at_least_signoffs_sample(steps):
    fixed = vectors.sequence(LEGS, listed(), count=0)
    assert steps[:len(fixed)] == fixed
    assert len(steps) - len(fixed) >= 300
    assert vectors.RANDOM_STEPS >= 300


def test_random_part_evaluates_with_and_without_a_leg_on(steps):
    fixed = len(vectors.sequence(LEGS, listed(), count=0))
    walked = replay(steps)[fixed:]
    on = [any(before[f"RS{k}"] and before[f"D{k}"] for k in range(LEGS)) for before, changes, _ in walked
          if changes.get("CLK") == 1]
    assert len(on) >= 40
    assert 0 < sum(on) < len(on)


def test_same_seed_same_walk():
    assert vectors.sequence(LEGS, listed(), seed=3) == vectors.sequence(LEGS, listed(), seed=3)


def test_other_seed_other_walk():
    first, second = vectors.sequence(LEGS, listed(), seed=3), vectors.sequence(LEGS, listed(), seed=4)
    fixed = len(vectors.sequence(LEGS, listed(), count=0))
    assert first[:fixed] == second[:fixed]
    assert first[fixed:] != second[fixed:]


def test_narrow_cell():
    steps = vectors.sequence(4, bench.Dmux("nocell", 4).side_states())
    assert len(replay(steps, legs=4)) == len(steps)


def garbled(change):
    states = [(name, dict(levels)) for name, levels in listed()]
    change(states)
    return states


@pytest.mark.parametrize("states", [
    [],
    garbled(lambda s: s[0][1].pop("D7")),
    garbled(lambda s: s[0][1].update(RS16="vdd")),
    garbled(lambda s: s[1][1].update(D3="1.2")),
    garbled(lambda s: s[1][1].update(D3=None)),
    garbled(lambda s: s[2][1].update(RS1="vdd")),
], ids=["empty", "missing_pin", "unknown_pin", "bad_level", "no_level", "two_rs"])
def test_garbled_side_states_fail(states):
    with pytest.raises(VectorError):
        vectors.sequence(LEGS, states)


def test_walk_refuses_a_fall_while_clk_is_high():
    walk = vectors.Walk(2)
    walk.set({"RS0": 1, "D0": 1})
    walk.clock(1)
    walk.set({"D1": 1})
    with pytest.raises(VectorError, match="fall while CLK is high"):
        walk.set({"D1": 0})


def test_walk_refuses_two_rs():
    walk = vectors.Walk(2)
    walk.set({"RS0": 1})
    with pytest.raises(VectorError, match="high together"):
        walk.set({"RS1": 1})


def test_walk_refuses_a_clock_that_does_not_move():
    walk = vectors.Walk(2)
    with pytest.raises(VectorError, match="already 0"):
        walk.clock(0)


@pytest.mark.parametrize("pin", ["RS4", "D9", "Q0", "RS"])
def test_late_state_of_an_unknown_pin(pin):
    with pytest.raises(VectorError):
        vectors.late_state(4, pin, 0)


def test_study_configuration_holds_the_walk():
    text = config.walk_text((config.ROOT / config.CONFIG).read_text())
    lines = text.splitlines()
    assert 'name = "wikeep-walk"' in lines and 'name = "wikeep"' not in lines
    start = lines.index("vectors = [")
    stop = lines.index("]", start)
    written = [line.strip().rstrip(",").strip('"') for line in lines[start + 1:stop]]
    assert written == vectors.sequence(LEGS, listed())
    assert f"seed {vectors.SEED}" in text and f"{vectors.RANDOM_STEPS} random steps" in text


def test_library_configuration_has_no_walk():
    assert "vectors" not in config.cell_entries(["wikeep_dmux16_conv_1"])


@pytest.mark.parametrize("text", ["a = 1\n", 'name = "wikeep"\nname = "wikeep"\n'])
def test_study_text_needs_one_library_name(text):
    with pytest.raises(VectorError, match="exactly once"):
        config.walk_text(text)


def test_walk_starts_in_the_state_with_most_inputs_high(steps):
    first = replay(steps)[0][2]
    assert first["RS0"] == 1 and all(first[f"D{leg}"] for leg in range(LEGS))
    assert steps[1] == "CLK=1"


def walk_library(text):
    line = next(line for line in text.splitlines() if line.startswith("cells = ["))
    return re.findall(r'"([^"]+)"', line)


def test_walk_of_one_cell_lists_it_and_its_delay_cell():
    text = (config.ROOT / config.CONFIG).read_text()
    assert walk_library(config.walk_text(text, ["wikeep_dmux16_split2_1"])) == ["wikeep_dmux16_split2_1"]
    assert walk_library(config.walk_text(text, ["wikeep_dmux16_cond_1"])) == ["wikeep_dmux16_cond_1", "wikeep_kdly_1"]


def test_walk_of_an_unknown_cell_fails():
    with pytest.raises(VectorError, match="nocell"):
        config.walk_text((config.ROOT / config.CONFIG).read_text(), ["nocell"])


def test_split_walk_visits_each_end_of_each_node():
    text = config.walk_text((config.ROOT / config.CONFIG).read_text(), ["wikeep_dmux16_split2_1"])
    lines = text.splitlines()
    start = lines.index("vectors = [")
    written = [line.strip().rstrip(",").strip('"') for line in lines[start + 1:lines.index("]", start)]]
    assert written == vectors.sequence(16, bench.SPLIT2.side_states())
    assert written != vectors.sequence(16, bench.CONVENTIONAL.side_states())
