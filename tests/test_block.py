"""The block's constraints against the conditions of use of the duplexed cells."""

import re
from pathlib import Path

import pytest

SDC = Path(__file__).resolve().parents[1] / "block" / "constraint.sdc"

# doc/cells.rst, Conditions of use, in ns; the hardened figures are the slow corner's
CONDITIONS = {
    "ab_setup_uncertainty": 0.100,
    "ab_hold_uncertainty": 0.050,
    "hardened_setup": max(1.650, 1.450),
    "hardened_high": 1.650,
}


def read_figures(text, names):
    """Values of the plain `set NAME NUMBER` lines of an SDC file, for the names asked."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*set\s+(\w+)\s+(.*?)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is set twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name}: {value!r} is not a number") from None
    missing = sorted(set(names) - set(found))
    if missing:
        raise ValueError(f"not set: {', '.join(missing)}")
    return found


def short_of(figures, conditions):
    """Names whose figure is below the condition, to the picosecond."""
    return sorted(name for name, least in conditions.items()
                  if round(figures[name] * 1000) < round(least * 1000))


def test_constraints_meet_conditions_of_use():
    figures = read_figures(SDC.read_text(), CONDITIONS)
    assert short_of(figures, CONDITIONS) == []


def test_clock_high_phase_covers_hardened_high_time():
    figures = read_figures(SDC.read_text(), ["clk_period", "hardened_high"])
    assert figures["clk_period"] / 2 >= figures["hardened_high"]


@pytest.mark.parametrize("name", sorted(CONDITIONS))
def test_one_picosecond_short_fails(name):
    figures = dict(CONDITIONS)
    figures[name] -= 0.001
    assert short_of(figures, CONDITIONS) == [name]


@pytest.mark.parametrize("name", sorted(CONDITIONS))
def test_one_picosecond_over_passes(name):
    figures = dict(CONDITIONS)
    figures[name] += 0.001
    assert short_of(figures, CONDITIONS) == []


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="not set: hardened_high"):
        read_figures("set hardened_setup 1.650\n", ["hardened_setup", "hardened_high"])


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        read_figures("set hardened_setup 1.6.5\n", ["hardened_setup"])


def test_figure_set_twice_fails():
    with pytest.raises(ValueError, match="set twice"):
        read_figures("set hardened_setup 1.650\nset hardened_setup 1.450\n", ["hardened_setup"])


def test_empty_file_fails():
    with pytest.raises(ValueError, match="not set"):
        read_figures("", ["hardened_setup"])
