"""Input sequence of a domino multiplexer for signoff's logic and arcs checks (the `vectors` key).

We walk through every side state that the characteriser lists, raise every RS and D while CLK is
high, then run a seeded random walk. Inputs change only while CLK is low, or rise while it is
high, and at most one RS is ever high. signoff's arcs check simulates each state it draws from
the walk's start, so the walk is too costly for CI. python -m wikeep.config writes a copy of the
configuration with the walk for a study run (make walk).
"""

import random
import re

# the random part; signoff's own logic sample was 300 steps in the decks of the run at d8ff0d2
SEED = 16
RANDOM_STEPS = 320

LEVEL = re.compile(r"^(RS|D)([0-9]+)$")


class VectorError(ValueError):
    pass


class Walk:
    """The inputs as they stand, and the steps written so far."""

    def __init__(self, legs):
        self.legs = legs
        self.levels = {"CLK": 0}
        for leg in range(legs):
            self.levels[f"RS{leg}"] = 0
            self.levels[f"D{leg}"] = 0
        self.steps = []

    def clock(self, level):
        if self.levels["CLK"] == level:
            raise VectorError(f"step {len(self.steps)}: CLK is already {level}")
        self.levels["CLK"] = level
        self.steps.append(f"CLK={level}")

    def set(self, levels):
        changed = {pin: value for pin, value in levels.items() if self.levels[pin] != value}
        if not changed:
            return
        if self.levels["CLK"] and any(value == 0 for value in changed.values()):
            falling = " ".join(pin for pin, value in changed.items() if value == 0)
            raise VectorError(f"step {len(self.steps)}: {falling} would fall while CLK is high")
        after = {**self.levels, **changed}
        high = [pin for pin in after if pin.startswith("RS") and after[pin]]
        if len(high) > 1:
            raise VectorError(f"step {len(self.steps)}: {' '.join(high)} would be high together")
        self.levels = after
        self.steps.append(" ".join(f"{pin}={changed[pin]}" for pin in self.levels if pin in changed))

    def cycle(self, levels):
        """Set the inputs while CLK is low, then one evaluation and one precharge."""
        self.set(levels)
        self.clock(1)
        self.clock(0)


def side_state(legs, name, levels):
    """A listed side state as 0 and 1 for every RS and D; fails on any other pin, level or a second RS."""
    pins = {f"{kind}{leg}" for leg in range(legs) for kind in ("RS", "D")}
    state = {}
    for pin, value in levels.items():
        if pin not in pins:
            raise VectorError(f"side state {name}: no pin {pin} on a cell of {legs} legs")
        if value == "vdd":
            state[pin] = 1
        elif value in (0, "0"):
            state[pin] = 0
        else:
            raise VectorError(f"side state {name}: {pin} = {value!r} is neither 0 nor vdd")
    missing = sorted(pins - set(state))
    if missing:
        raise VectorError(f"side state {name}: no level for {' '.join(missing)}")
    if sum(state[f"RS{leg}"] for leg in range(legs)) > 1:
        raise VectorError(f"side state {name}: more than one RS high")
    return state


def late_state(legs, pin, unselected_d):
    """The pin low, the other input of its leg high, every other RS low and every other D as given."""
    match = LEVEL.match(pin)
    if not match or int(match.group(2)) >= legs:
        raise VectorError(f"no pin {pin} on a cell of {legs} legs")
    kind, leg = match.group(1), int(match.group(2))
    state = {}
    for other in range(legs):
        state[f"RS{other}"] = int(other == leg and kind == "D")
        state[f"D{other}"] = int(kind == "RS") if other == leg else int(unselected_d)
    return state


def random_walk(walk, rng, count):
    """Whole clock cycles of random inputs until count steps are written.

    While CLK is low a cycle changes some D and picks the selected leg (or none); while it is high
    it may raise a few D, and the selected RS when none was high.
    """
    start = len(walk.steps)
    legs = walk.legs
    while len(walk.steps) - start < count:
        for _ in range(rng.randint(1, 2)):
            levels = {f"D{leg}": rng.randint(0, 1) for leg in rng.sample(range(legs), rng.randint(1, legs))}
            selected = rng.randrange(legs + 1)
            levels.update({f"RS{leg}": int(leg == selected) for leg in range(legs)})
            walk.set(levels)
        walk.clock(1)
        for _ in range(rng.randint(0, 2)):
            rises = {}
            for leg in rng.sample(range(legs), rng.randint(1, 3)):
                rises[f"D{leg}"] = 1
            if not any(walk.levels[f"RS{leg}"] for leg in range(legs)) and rng.random() < 0.5:
                rises[f"RS{rng.randrange(legs)}"] = 1
            walk.set(rises)
        walk.clock(0)


def sequence(legs, side_states, seed=SEED, count=RANDOM_STEPS):
    """Every listed side state, every pin's late arrival with the unselected D at 0 and at 1, then the random walk."""
    if not side_states:
        raise VectorError("no side states listed")
    walk = Walk(legs)
    # the state with the most inputs high first, so that signoff's first draw starts from the
    # operating point in it, a settled precharge as the evaluation tables have
    states = [side_state(legs, name, levels) for name, levels in side_states]
    for state in sorted(states, key=lambda state: -sum(state.values())):
        walk.cycle(state)

    for leg in range(legs):
        for kind in ("RS", "D"):
            pin = f"{kind}{leg}"
            for unselected_d in (0, 1):
                walk.set(late_state(legs, pin, unselected_d))
                walk.clock(1)
                walk.set({pin: 1})
                walk.clock(0)

    random_walk(walk, random.Random(seed), count)
    return walk.steps
