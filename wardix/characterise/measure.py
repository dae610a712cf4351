"""Thresholds, edges, charge and the pass or fail rules of the constraint searches."""

import math

import numpy as np

DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLE_SHARE = 0.1
PUSH_OUT = 0.1


class MeasureError(RuntimeError):
    """A waveform that does not show what the measurement needs."""


def ramp_length(slew):
    """Rail-to-rail length of a straight ramp whose 20 to 80 % time is the slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def crossings(time, volts, level, rising):
    """Every time the wave passes level in the given sense, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    over = (volts - level) if rising else (level - volts)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return list(time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1]))


def last_crossing(time, volts, level, rising, after=-math.inf, what="wave"):
    found = [t for t in crossings(time, volts, level, rising) if t >= after]
    if not found:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"{what} does not {sense} through {level:.4g} V")
    return found[-1]


def transition(time, volts, vdd, rising, after=-math.inf, what="output"):
    """(50 % time, 20 to 80 % slew) of the last edge of the given sense."""
    middle = last_crossing(time, volts, DELAY_SHARE * vdd, rising, after, what)
    low, high = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if rising else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
    start = last_crossing(time, volts, low, rising, after, what)
    end = last_crossing(time, volts, high, rising, after, what)
    if not start <= middle <= end:
        raise MeasureError(f"{what} edge is not monotonic about its midpoint")
    return middle, end - start


def load_current(time, volts, farads):
    """Current into a grounded capacitor on the wave, sample by sample."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size < 2 or time.shape != volts.shape:
        raise MeasureError("too few samples, or a wave and time of unequal length")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time does not increase at every sample")
    return farads * np.gradient(volts, time)


def settled(volts, vdd, level):
    """Whether the last sample lies within the settling share of the rail for level."""
    target = vdd if level else 0.0
    return abs(float(volts[-1]) - target) <= SETTLE_SHARE * vdd


def excursion(time, volts, vdd, level, after=-math.inf):
    """Largest departure from the rail of level after a time, as a share of vdd."""
    time, volts = np.asarray(time), np.asarray(volts)
    window = volts[time >= after]
    if window.size == 0:
        raise MeasureError("no samples after the start of the window")
    target = vdd if level else 0.0
    return float(np.max(np.abs(window - target))) / vdd


def charge(time, amperes, start=-math.inf):
    """Charge delivered after start, less the standing current at the end of the run."""
    time, amperes = np.asarray(time, float), np.asarray(amperes, float)
    keep = time >= start
    time, amperes = time[keep], amperes[keep] - amperes[-1]
    if time.size < 2:
        raise MeasureError("too few samples to integrate")
    return float(np.sum((amperes[1:] + amperes[:-1]) / 2 * np.diff(time)))


def setup_passes(delay, reference, final_ok):
    """The new value is held after the closing edge and arrived less than 10 % late."""
    return final_ok and delay is not None and delay <= reference * (1 + PUSH_OUT)


def hold_passes(largest_excursion, final_ok):
    """The old value is kept and the output never left its rail by more than 10 %."""
    return final_ok and largest_excursion <= SETTLE_SHARE


class Search:
    """Bisection on a time that passes when large and fails when small, within a bracket found first."""

    def __init__(self, guess, width=256e-12, resolution=1e-12, steps=8, widen=6):
        self.failing, self.passing = None, None
        self.high = guess + width / 2
        self.width, self.resolution, self.steps, self.widen = width, resolution, steps, widen
        self.bisections = 0
        self.trials = []

    def next(self):
        """The next time to try, or None when the search is done."""
        if not self.trials:
            return self.high
        if self.passing is None or self.failing is None:
            if len(self.trials) > self.widen:
                raise MeasureError(f"no bracket within {self.widen} moves of {self.width * 1e12:.0f} ps from "
                                   f"{self.high * 1e12:.0f} ps")
            return self.failing + self.width if self.passing is None else self.passing - self.width
        if self.passing - self.failing <= self.resolution * 1.0001 or self.bisections >= self.steps:
            return None
        return (self.passing + self.failing) / 2

    def record(self, value, passed):
        self.trials.append((value, passed))
        bracketed = self.passing is not None and self.failing is not None
        if bracketed:
            self.bisections += 1
        if passed:
            self.passing = value if self.passing is None or value < self.passing else self.passing
        else:
            self.failing = value if self.failing is None or value > self.failing else self.failing
        if self.failing is not None and self.passing is not None and self.failing >= self.passing:
            raise MeasureError(f"fails at {self.failing * 1e12:.1f} ps but passes at {self.passing * 1e12:.1f} ps")

    def result(self):
        """The least passing time, once the bracket is within the resolution."""
        if self.passing is None or self.failing is None:
            raise MeasureError("the search ended without a bracket")
        if self.passing - self.failing > self.resolution * 1.0001:
            raise MeasureError(f"the bracket is still {(self.passing - self.failing) * 1e12:.1f} ps wide")
        return self.passing


def pass_fail_limits(references):
    """Settling time of the constraint runs after the closing edge, from the slowest output's reference delay."""
    if not references:
        raise MeasureError("no reference delays")
    return 2 * max(references) + 300e-12


def shared_search(guess, outputs, judge, width=256e-12, resolution=1e-12):
    """The least passing time of each output, each searched from the same guess. judge(time) runs once for each
    time and gives the pass or fail of every output there."""
    outcomes, found = {}, []
    for index, output in enumerate(outputs):
        search = Search(guess, width, resolution)
        try:
            while (value := search.next()) is not None:
                if value not in outcomes:
                    outcomes[value] = list(judge(value))
                    if len(outcomes[value]) != len(outputs):
                        raise MeasureError(f"{len(outcomes[value])} outcomes for {len(outputs)} outputs")
                search.record(value, outcomes[value][index])
            found.append(search.result())
        except MeasureError as error:
            raise MeasureError(f"{output}: {error}") from error
    return found
