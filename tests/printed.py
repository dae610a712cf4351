"""Figures that a bench prints, for the tests of its command."""


def figures(stdout):
    """name = number lines; any other line on stdout fails the test."""
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        found[name] = float(value)
    return found
