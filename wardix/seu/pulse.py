"""Strike currents of an exact charge."""

import math

import numpy as np

# A strike's breakpoint grid may deliver a little more than Q into 10 fF, the safe side of every hardening figure,
# but hardly less. A struck write timed on it must end within COMPLETION_SHIFT of a run at 1 ps and reltol 1e-4.
CHARGE_SHORT = 0.001
CHARGE_OVER = 0.01
COMPLETION_SHIFT = 5e-12


def double_exponential(charge, rise, fall):
    """Peak-scale amplitude of i(t) = A (exp(-t/fall) - exp(-t/rise)), whose integral is charge."""
    if not 0 < rise < fall:
        raise ValueError(f"a strike needs 0 < rise < fall (rise {rise:g} s, fall {fall:g} s)")
    return charge / (fall - rise)


def exp_values(charge, rise, fall, start, sign):
    """Parameters of an ngspice EXP current source. Both exponentials start at the strike time."""
    amplitude = sign * double_exponential(charge, rise, fall)
    return [0.0, amplitude, start, rise, start, fall]


def exp_line(name, node, charge, rise, fall, start, sign):
    """A source from ground into node: a positive sign charges the node, a negative one discharges it."""
    values = " ".join(f"{value:.6e}" for value in exp_values(charge, rise, fall, start, sign))
    return f"{name} 0 {node} exp({values})"


def exp_current(time, charge, rise, fall, start, sign=1):
    time = np.asarray(time, float) - start
    amplitude = sign * double_exponential(charge, rise, fall)
    return np.where(time >= 0, amplitude * (np.exp(-np.clip(time, 0, None) / fall)
                                            - np.exp(-np.clip(time, 0, None) / rise)), 0.0)


def rectangle_points(charge, width, start, sign=1, edge=0.5e-12):
    """PWL points of a flat pulse with straight edges, whose area is exactly charge."""
    if width <= edge:
        raise ValueError("the pulse must be wider than its edges")
    level = sign * charge / width
    return [(0.0, 0.0), (start, 0.0), (start + edge, level), (start + width, level),
            (start + width + edge, 0.0)]


def rectangle_line(name, node, charge, width, start, sign=1):
    points = " ".join(f"{time:.6e} {value:.6e}" for time, value in rectangle_points(charge, width, start, sign))
    return f"{name} 0 {node} pwl({points})"


def grid_faults(charge, delivered, completion=None, fine=None):
    """What a breakpoint grid gets wrong, as sentences, or none: the charge it delivers against charge, and a
    struck write's completion against the fine run's. Give completion and fine together or not at all."""
    faults = []
    share = delivered / charge - 1 if charge and delivered is not None else math.nan
    if not math.isfinite(share):
        faults.append(f"no delivered charge to judge ({delivered!r} against {charge!r})")
    elif share < -CHARGE_SHORT:
        faults.append(f"delivers {-share * 100:.3f} % short of Q")
    elif share > CHARGE_OVER:
        faults.append(f"delivers {share * 100:.3f} % over Q")
    if (completion is None) != (fine is None):
        faults.append("a completion time without its fine run, or the other way round")
    elif completion is not None:
        shift = completion - fine
        if not math.isfinite(shift):
            faults.append(f"no completion time to judge ({completion!r} against {fine!r})")
        elif abs(shift) > COMPLETION_SHIFT:
            faults.append(f"times the write {shift * 1e12:+.1f} ps from the fine run")
    return faults
