"""What the strike bench needs to know of each cell: pins, storage nodes and when they follow the data."""

from dataclasses import dataclass, field

from wardix.dice import DICE


def pair(true, complement):
    return {1: {true: 1, complement: 0}, 0: {true: 0, complement: 1}}


@dataclass(frozen=True)
class Stage:
    """Storage nodes that hold one value, and what they copy while their clock level lets them."""
    name: str
    levels: dict               # stored value -> {net: level}
    transparent: int           # clock level at which the stage follows its source
    source: str = None         # an earlier stage, or None for the data pins

    def nets(self):
        return list(self.levels[1])


def prefixed(levels, prefix):
    return {value: {f"{prefix}{net}": level for net, level in nets.items()} for value, nets in levels.items()}


def pins(names):
    return (names,) if isinstance(names, str) else tuple(names)


@dataclass(frozen=True)
class Cell:
    """data and clock are a pin each, or a tuple of pins that switch together (DA with DB)."""
    name: str
    data: object
    clock: object
    outputs: tuple
    stages: tuple
    static: dict = field(default_factory=dict)     # other inputs, held at a level
    hold_clock: tuple = (0,)                       # clock levels of the hold strikes
    closing_edges: tuple = (1,)                    # clock level before each closing edge
    other_side: tuple = ()                         # the B pins and the nets that only they drive
    other_slave: tuple = ()                        # a duplexed flip-flop's B-side slave write path

    @property
    def data_pins(self):
        return pins(self.data)

    @property
    def clock_pins(self):
        return pins(self.clock)

    @property
    def duplexed(self):
        return bool(self.other_side)

    @property
    def slave_writes(self):
        return bool(self.other_slave)

    @property
    def inputs(self):
        return (*self.data_pins, *self.clock_pins, *self.static)

    def storage_nets(self):
        return [net for stage in self.stages for net in stage.nets()]

    def values(self, clock, stored, data):
        """Value held by each stage at a static clock level."""
        return self.after_edge({stage.name: stored for stage in self.stages}, data, clock)

    def after_edge(self, before, data, clock):
        """Values once the clock is at a level, from the values before: an open stage copies its source."""
        found = {}
        for stage in self.stages:
            if stage.transparent == clock:
                found[stage.name] = data if stage.source is None else found[stage.source]
            else:
                found[stage.name] = before[stage.name]
        return found

    def levels(self, values):
        """Net levels of the storage nodes for stage values."""
        found = {}
        for stage in self.stages:
            found.update(stage.levels[values[stage.name]])
        return found


CELLS = {
    "wdx_dicelat_1": Cell("wdx_dicelat_1", "D", "GATE", ("Q",), (Stage("core", DICE, 1),)),
    "wdx_duplat_1": Cell("wdx_duplat_1", ("DA", "DB"), ("GATEA", "GATEB"), ("QA", "QB"), (Stage("core", DICE, 1),),
                         other_side=("DB", "db_b", "GATEB", "gateb_b")),
    "wdx_dupdff_1": Cell("wdx_dupdff_1", ("DA", "DB"), ("CLKA", "CLKB"), ("QA", "QB"),
                         (Stage("master", prefixed(DICE, "m_"), 0),
                          Stage("slave", prefixed(DICE, "s_"), 1, source="master")),
                         hold_clock=(0, 1), closing_edges=(0, 1),
                         other_side=("DB", "db_b", "CLKB", "clkb_b", "clkb_bb"),
                         other_slave=("CLKB", "clkb_b", "clkb_bb", "mb_b")),
    # the kit's reference cells, for the report
    "sg13g2_dlhq_1": Cell("sg13g2_dlhq_1", "D", "GATE", ("Q",), (Stage("latch", pair("qint", "qint_b"), 1),)),
    "sg13g2_dfrbp_1": Cell("sg13g2_dfrbp_1", "D", "CLK", ("Q", "Q_N"),
                           (Stage("master", pair("net4", "net6"), 0),
                            Stage("slave", pair("net5", "net2"), 1, source="master")),
                           static={"RESET_B": 1}, hold_clock=(0, 1), closing_edges=(0, 1)),
}
