"""Least charge that upsets a node: one strike at the ceiling, then bisection on a log scale."""

import math
from dataclasses import dataclass, field

FLOOR_FC = 0.1
STEPS = 12
# the search ends early once the bracket is this narrow
RATIO = 1.05


@dataclass
class LogSearch:
    ceiling: float
    floor: float = FLOOR_FC
    steps: int = STEPS
    ratio: float = RATIO
    low: float = None
    high: float = None
    tried: list = field(default_factory=list)

    def __post_init__(self):
        if not 0 < self.floor < self.ceiling:
            raise ValueError(f"a search needs 0 < floor < ceiling ({self.floor:g}, {self.ceiling:g})")
        self.low = self.floor

    def next(self):
        """The next charge to try, or None once the search is over."""
        if not self.tried:
            return self.ceiling
        if self.high is None or len(self.tried) > self.steps or self.high <= self.low * self.ratio:
            return None
        return math.sqrt(self.low * self.high)

    def record(self, charge, upset):
        expected = self.next()
        if expected is None or not math.isclose(charge, expected, rel_tol=1e-9):
            raise ValueError(f"charge {charge:g} fC was not the search's next step")
        self.tried.append((charge, bool(upset)))
        if upset:
            self.high = charge
        elif self.high is not None:
            self.low = charge

    @property
    def done(self):
        return self.next() is None

    @property
    def upsets(self):
        """Whether the node upset at the ceiling."""
        if not self.tried:
            raise ValueError("the search has not run")
        return self.tried[0][1]

    @property
    def at_floor(self):
        """Upset at every charge tried, so the critical charge is at or below the floor."""
        return self.done and self.upsets and all(upset for _, upset in self.tried)

    def critical(self):
        """Least charge seen to upset the node, the floor when every step upset it, None when none did."""
        if not self.done:
            raise ValueError("the search has not finished")
        if not self.upsets:
            return None
        return self.floor if self.at_floor else self.high


def least(results):
    """(key, charge) of the smallest critical charge among {key: charge or None}, or None when none upsets."""
    found = [(charge, key) for key, charge in results.items() if charge is not None]
    if not found:
        return None
    charge, key = min(found, key=lambda item: item[0])
    return key, charge
