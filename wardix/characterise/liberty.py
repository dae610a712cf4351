"""Liberty text in the kit's units, thresholds and table forms."""

import math

from wardix.characterise.flipflop import FlipFlop
from wardix.characterise.latch import CONSTRAINT_SLEWS, LOADS, SLEWS

NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12


def _number(value, scale):
    number = value / scale
    if not math.isfinite(number):
        raise ValueError(f"not a number: {value!r}")
    return f"{number:.6g}"


def _index(values, scale):
    return ", ".join(_number(value, scale) for value in values)


def _rows(table, scale):
    rows = [f'"{", ".join(_number(value, scale) for value in row)}"' for row in table]
    return ", \\\n".join(rows)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, values, scale, indexes):
        self.open(f"{kind} ({template})")
        for number, (index, index_scale) in enumerate(indexes, 1):
            self.line(f'index_{number} ("{_index(index, index_scale)}");')
        if len(indexes) == 1:
            self.line(f'values ("{", ".join(_number(value, scale) for value in values)}");')
        else:
            self.line("values ( \\")
            self.lines.append(_rows(values, scale) + " \\")
            self.line(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def header(writer, name, corner):
    writer.open(f"library ({name})")
    for key, value in (("delay_model", "table_lookup"), ("capacitive_load_unit", "(1,pf)"),
                       ("current_unit", '"1uA"'), ("leakage_power_unit", '"1pW"'), ("pulling_resistance_unit", '"1kohm"'),
                       ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'), ("default_cell_leakage_power", "0"),
                       ("default_fanout_load", "1"), ("default_inout_pin_cap", "0.006"), ("default_input_pin_cap", "0.006"),
                       ("default_leakage_power_density", "0"), ("default_max_capacitance", _number(LOADS[-1], PF)),
                       ("default_max_transition", _number(SLEWS[-1], NS)), ("default_output_pin_cap", "0"),
                       ("input_threshold_pct_fall", "50"), ("input_threshold_pct_rise", "50"), ("nom_process", "1"),
                       ("nom_temperature", f"{corner.temp:g}"), ("nom_voltage", f"{corner.vdd:g}"),
                       ("output_threshold_pct_fall", "50"), ("output_threshold_pct_rise", "50"),
                       ("slew_derate_from_library", "1"), ("slew_lower_threshold_pct_fall", "20"),
                       ("slew_lower_threshold_pct_rise", "20"), ("slew_upper_threshold_pct_fall", "80"),
                       ("slew_upper_threshold_pct_rise", "80")):
        if key == "capacitive_load_unit":
            writer.line(f"{key} {value};")
        else:
            writer.line(f"{key} : {value};")
    writer.open(f"operating_conditions ({name})")
    writer.line("process : 1;")
    writer.line(f"temperature : {corner.temp:g};")
    writer.line(f"voltage : {corner.vdd:g};")
    writer.close()
    writer.line(f"default_operating_conditions : {name};")

    writer.open("lu_table_template (delay_5x5)")
    writer.line("variable_1 : input_net_transition;")
    writer.line("variable_2 : total_output_net_capacitance;")
    writer.line(f'index_1 ("{_index(SLEWS, NS)}");')
    writer.line(f'index_2 ("{_index(LOADS, PF)}");')
    writer.close()
    writer.open("power_lut_template (power_5x5)")
    writer.line("variable_1 : input_transition_time;")
    writer.line("variable_2 : total_output_net_capacitance;")
    writer.line(f'index_1 ("{_index(SLEWS, NS)}");')
    writer.line(f'index_2 ("{_index(LOADS, PF)}");')
    writer.close()
    writer.open("power_lut_template (passive_power_5)")
    writer.line("variable_1 : input_transition_time;")
    writer.line(f'index_1 ("{_index(SLEWS, NS)}");')
    writer.close()
    writer.open("lu_table_template (constraint_2x2)")
    writer.line("variable_1 : constrained_pin_transition;")
    writer.line("variable_2 : related_pin_transition;")
    writer.line(f'index_1 ("{_index(CONSTRAINT_SLEWS, NS)}");')
    writer.line(f'index_2 ("{_index(CONSTRAINT_SLEWS, NS)}");')
    writer.close()


DELAY_INDEXES = ((SLEWS, NS), (LOADS, PF))
CONSTRAINT_INDEXES = ((CONSTRAINT_SLEWS, NS), (CONSTRAINT_SLEWS, NS))
PASSIVE_INDEXES = ((SLEWS, NS),)


def _arc(writer, related, sense, kind, found):
    writer.open("timing ()")
    writer.line(f'related_pin : "{related}";')
    writer.line(f"timing_sense : {sense};")
    writer.line(f"timing_type : {kind};")
    for table, edge, key in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                             ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
        writer.table(table, "delay_5x5", found[edge][key], NS, DELAY_INDEXES)
    writer.close()


def _output_power(writer, related, found):
    writer.open("internal_power ()")
    writer.line(f'related_pin : "{related}";')
    writer.table("rise_power", "power_5x5", found["rise"]["energy"], PJ, DELAY_INDEXES)
    writer.table("fall_power", "power_5x5", found["fall"]["energy"], PJ, DELAY_INDEXES)
    writer.close()


def _capacitance(writer, found):
    rises, falls = found["rise"], found["fall"]
    if not rises or not falls:
        raise ValueError("a pin has no measured capacitance for one of its edges")
    mean = sum(rises + falls) / len(rises + falls)
    writer.line(f"capacitance : {_number(mean, PF)};")
    writer.line(f"rise_capacitance : {_number(sum(rises) / len(rises), PF)};")
    writer.line(f"fall_capacitance : {_number(sum(falls) / len(falls), PF)};")
    writer.line(f"max_transition : {_number(SLEWS[-1], NS)};")


def _leakage(writer, leakage, pins):
    """leakage: {(data, enable, stored): watts}; pins: (data pins, enable pins, output pins) named in when."""
    writer.line(f"cell_leakage_power : {_number(sum(leakage.values()) / len(leakage), PW)};")
    for (level, gate, stored), watts in sorted(leakage.items()):
        terms = [(pin, level) for pin in pins[0]] + [(pin, gate) for pin in pins[1]] + [(pin, stored) for pin in pins[2]]
        when = "&".join(f"{'' if value else '!'}{pin}" for pin, value in terms)
        writer.open("leakage_power ()")
        writer.line(f"value : {_number(watts, PW)};")
        writer.line(f'when : "{when}";')
        writer.close()


def _constraints(writer, related, edge, results):
    for kind in ("setup", "hold"):
        found = results[kind]
        writer.open("timing ()")
        writer.line(f'related_pin : "{related}";')
        writer.line(f"timing_type : {kind}_{edge};")
        writer.table("rise_constraint", "constraint_2x2", found["rise"], NS, CONSTRAINT_INDEXES)
        writer.table("fall_constraint", "constraint_2x2", found["fall"], NS, CONSTRAINT_INDEXES)
        writer.close()


def _passive_power(writer, energies, when=None):
    writer.open("internal_power ()")
    if when:
        writer.line(f'when : "{when}";')
    writer.table("rise_power", "passive_power_5", energies[0], PJ, PASSIVE_INDEXES)
    writer.table("fall_power", "passive_power_5", energies[1], PJ, PASSIVE_INDEXES)
    writer.close()


def _output_pin(writer, output, arcs, results):
    """arcs: (related pin, timing sense, timing type, table) of each arc; the powers follow all the arcs."""
    writer.open(f"pin ({output})")
    writer.line('direction : "output";')
    writer.line('function : "IQ";')
    writer.line(f"max_capacitance : {_number(LOADS[-1], PF)};")
    for related, sense, kind, table in arcs:
        _arc(writer, related, sense, kind, results[table])
    for related, _, _, table in arcs:
        _output_power(writer, related, results[table])
    writer.close()


def _data_pin(writer, data, clock, edge, results, powers):
    """powers: (when, energies) of each passive power of the data pin."""
    writer.open(f"pin ({data})")
    writer.line('direction : "input";')
    _capacitance(writer, results["pins"]["capacitance"][data])
    _constraints(writer, clock, edge, results)
    for when, energies in powers:
        _passive_power(writer, energies, when)
    writer.close()


def _clock_pin(writer, clock, results, energies):
    writer.open(f"pin ({clock})")
    writer.line("clock : true;")
    writer.line('direction : "input";')
    _capacitance(writer, results["pins"]["capacitance"][clock])
    _passive_power(writer, energies)
    writer.close()


def _side_pins(writer, side, results):
    """The output and the two inputs of one side, with their arcs, constraints and pin energies."""
    data, enable = side.data, side.enable
    _output_pin(writer, side.output, [(data, "positive_unate", "combinational", "data_delay"),
                                      (enable, "non_unate", "rising_edge", "enable_delay")], results)
    _data_pin(writer, data, enable, "falling", results, [(f"!{enable}", results["pins"]["data"])])
    _clock_pin(writer, enable, results, results["pins"]["enable"])


def _flip_flop_pins(writer, side, results):
    """The output and the two inputs of one side of a flip-flop, with the clock arc, constraints and pin energies.

    Data edges move no output at either clock level, so the data pin has an energy for each."""
    data, clock = side.data, side.clock
    _output_pin(writer, side.output, [(clock, "non_unate", "rising_edge", "clock_delay")], results)
    energies = results["pins"]["data"]
    _data_pin(writer, data, clock, "rising", results, [(f"!{clock}", energies[0]), (clock, energies[1])])
    _clock_pin(writer, clock, results, results["pins"]["clock"])


def cell_group(writer, sides, area, parts):
    """A latch or flip-flop of one side, or a duplexed one whose sides each have their own pins and arcs.

    Both outputs of a duplexed latch are the one stored value, written when both enables are high; a duplexed
    flip-flop stores on the rising edge of all its clocks together."""
    first = sides[0]
    flip_flop = isinstance(first, FlipFlop)
    clocks = [side.clock if flip_flop else side.enable for side in sides]
    writer.open(f"cell ({first.name})")
    writer.line(f"area : {area:.6g};")
    _leakage(writer, parts[0]["leakage"], ([side.data for side in sides], clocks, [side.output for side in sides]))
    pins = _flip_flop_pins if flip_flop else _side_pins
    for side, results in zip(sides, parts):
        pins(writer, side, results)
    if flip_flop:
        writer.open("ff (IQ,IQN)")
        writer.line(f'clocked_on : "{" & ".join(clocks)}";')
        writer.line(f'next_state : "{first.data}";')
    else:
        writer.open("latch (IQ,IQN)")
        writer.line(f'data_in : "{first.data}";')
        writer.line(f'enable : "{" & ".join(clocks)}";')
    writer.close()
    writer.close()


def library(name, corner, cells):
    """cells: [(sides, area, [results of each side])]."""
    writer = Writer()
    header(writer, name, corner)
    for sides, area, parts in cells:
        cell_group(writer, sides, area, parts)
    writer.close()
    return writer.text()
