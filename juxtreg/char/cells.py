"""What the characteriser knows of each cell: function, arcs, stimulus sequences and races."""

from dataclasses import dataclass, field

NS, PF = 1e-9, 1e-12

# the kit's index values of TIMING_DELAY_7x7ds1, in ns and pF
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
QUICK = KIT_SLEWS[0]


def slew_axis(max_transition):
    """The kit's slew index, pressed onto 0.0186 ns to max_transition where that is shorter than its end."""
    first, last = KIT_SLEWS[0], KIT_SLEWS[-1]
    if max_transition >= last:
        return KIT_SLEWS
    return tuple(round(first + (slew - first) * (max_transition - first) / (last - first), 4) for slew in KIT_SLEWS)


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    kind: str              # rising_edge, falling_edge, clear
    sense: str
    edges: tuple           # output levels the arc makes


@dataclass(frozen=True)
class Race:
    """A search for the least value of a constraint at which the cell stores the right value in time."""
    kind: str              # setup, hold, recovery, removal, pulse
    pin: str
    related: str
    timing_type: str
    edge: int              # the constrained pin's edge: 1 rise, 0 fall (pulse: 1 high, 0 low)
    after: tuple = ()      # timing types of the cell's races whose values its trial takes, searched first


@dataclass
class Trial:
    start: dict
    events: list           # (time, pin, level, slew) in s
    checks: list           # ("switch", output, level, time of the event that moves it) or ("stay", output, level, from, to)
    stop: float


@dataclass
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    clock: str
    max_transition: dict                   # pin: ns
    storage: str                           # Liberty state groups
    functions: dict
    arcs: tuple
    sequence: tuple                        # (pin, level, tag) of the delay runs, one event a slot
    start: dict
    states: tuple                          # (pin, level) steps of the leakage run, and the when of the state each leaves
    races: tuple
    own_runs: dict = field(default_factory=dict)   # pin: sequence of a run over that pin's slews
    watch: tuple = ()                              # inner nodes that races judge too

    def axis(self, pin):
        return slew_axis(self.max_transition.get(pin, KIT_SLEWS[-1]))

    def related(self):
        return sorted({arc.related for arc in self.arcs})


def ramp(slew_ns):
    """The length in s of a straight edge, which spends 60% of it between the 20% and 80% points."""
    return slew_ns * NS / 0.6


# ju_dedff_1: Q takes D at both edges of CLK

DEDFF_SEQUENCE = (
    ("CLK", 1, None),
    ("D", 1, ("quiet", "D")),
    ("CLK", 0, ("arc", "falling_edge", "Q", 1)),
    ("D", 0, ("quiet", "D")),
    ("CLK", 1, ("arc", "rising_edge", "Q", 0)),
    ("CLK", 0, ("quiet", "CLK")),
    ("D", 1, ("quiet", "D")),
    ("CLK", 1, ("arc", "rising_edge", "Q", 1)),
    ("D", 0, ("quiet", "D")),
    ("CLK", 0, ("arc", "falling_edge", "Q", 0)),
    ("CLK", 1, ("quiet", "CLK")),
)

# D toggled at both steady CLK levels with D unequal to Q, after a first capture of 0
DEDFF_D_RUN = (
    ("CLK", 1, None),
    ("CLK", 0, None),
    ("D", 1, ("quiet", "D")),
    ("D", 0, ("quiet", "D")),
    ("CLK", 1, None),
    ("D", 1, ("quiet", "D")),
    ("D", 0, ("quiet", "D")),
)

DEDFF_STATES = (
    (("CLK", 1), None), (("CLK", 0), "!CLK&!D&!Q"), (("D", 1), "!CLK&D&!Q"), (("D", 0), "!CLK&!D&!Q"),
    (("CLK", 1), "CLK&!D&!Q"), (("D", 1), "CLK&D&!Q"), (("CLK", 0), "!CLK&D&Q"), (("D", 0), "!CLK&!D&Q"),
    (("D", 1), "!CLK&D&Q"), (("CLK", 1), "CLK&D&Q"), (("D", 0), "CLK&!D&Q"),
)

DEDFF = Cell(
    name="ju_dedff_1",
    inputs=("CLK", "D"),
    outputs=("Q",),
    clock="CLK",
    # every stored value is right at every corner at 1.25 times it in the margins bench (runs/dedff-margins.md)
    max_transition={"CLK": 0.25},
    storage='statetable ("CLK D", "IQ") {\n      table : "R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N";\n    }',
    functions={"Q": "IQ"},
    arcs=(Arc("Q", "CLK", "rising_edge", "non_unate", (0, 1)), Arc("Q", "CLK", "falling_edge", "non_unate", (0, 1))),
    sequence=DEDFF_SEQUENCE,
    start={"CLK": 0, "D": 0},
    states=DEDFF_STATES,
    races=tuple(Race(kind, "D", "CLK", f"{kind}_{clock}", edge)
                for clock in ("rising", "falling") for kind in ("setup", "hold") for edge in (1, 0))
    + (Race("pulse", "CLK", "CLK", "min_pulse_width", 1), Race("pulse", "CLK", "CLK", "min_pulse_width", 0)),
    own_runs={"D": DEDFF_D_RUN},
)


# ju_rstsync2_1: a 1 shifted through two stages on rising CLK, both cleared while RESET_B is low

RSTSYNC_SEQUENCE = (
    ("RESET_B", 1, ("quiet", "RESET_B")),
    ("CLK", 1, None),
    ("CLK", 0, None),
    ("CLK", 1, ("arc", "rising_edge", "Q", 1)),
    ("CLK", 0, ("quiet", "CLK")),
    ("CLK", 1, ("quiet", "CLK")),
    ("RESET_B", 0, ("arc", "clear", "Q", 0)),
    ("RESET_B", 1, ("quiet", "RESET_B")),
    ("CLK", 0, None),
    ("CLK", 1, None),
    ("CLK", 0, None),
    ("CLK", 1, ("arc", "rising_edge", "Q", 1)),
    ("CLK", 0, ("quiet", "CLK")),
    ("RESET_B", 0, ("arc", "clear", "Q", 0)),
    ("RESET_B", 1, ("quiet", "RESET_B")),
    ("RESET_B", 0, ("quiet", "RESET_B")),
)

RSTSYNC_STATES = (
    (("CLK", 1), "CLK&!RESET_B&!Q"), (("CLK", 0), "!CLK&!RESET_B&!Q"), (("RESET_B", 1), "!CLK&RESET_B&!Q"),
    (("CLK", 1), "CLK&RESET_B&!Q"), (("CLK", 0), "!CLK&RESET_B&!Q"), (("CLK", 1), "CLK&RESET_B&Q"), (("CLK", 0), "!CLK&RESET_B&Q"),
)

RSTSYNC = Cell(
    name="ju_rstsync2_1",
    inputs=("CLK", "RESET_B"),
    outputs=("Q",),
    clock="CLK",
    max_transition={},
    storage=('ff (IQ1, IQN1) {\n      clocked_on : "CLK";\n      next_state : "1";\n      clear : "!RESET_B";\n    }\n'
             '    ff (IQ2, IQN2) {\n      clocked_on : "CLK";\n      next_state : "IQ1";\n      clear : "!RESET_B";\n    }'),
    functions={"Q": "IQ2"},
    arcs=(Arc("Q", "CLK", "rising_edge", "non_unate", (1,)), Arc("Q", "RESET_B", "clear", "positive_unate", (0,))),
    sequence=RSTSYNC_SEQUENCE,
    start={"CLK": 0, "RESET_B": 0},
    states=RSTSYNC_STATES,
    races=(Race("recovery", "RESET_B", "CLK", "recovery_rising", 1), Race("removal", "RESET_B", "CLK", "removal_rising", 1),
           Race("pulse", "CLK", "CLK", "min_pulse_width", 1), Race("pulse", "CLK", "CLK", "min_pulse_width", 0),
           Race("pulse", "RESET_B", "RESET_B", "min_pulse_width", 0)),
    # the first stage's output: its own clock-to-output must hold at the recovery and removal limits, and it must be
    # cleared by a RESET_B pulse
    watch=("s1",),
)

# ju_dedffrn_1: ju_dedff_1 with RESET_B low clearing Q and holding the delayed clock chain

# the shortest walk from the cleared start that makes every arc edge and a quiet edge of CLK and RESET_B each way
DEDFFRN_SEQUENCE = (
    ("RESET_B", 1, ("quiet", "RESET_B")),
    ("CLK", 1, ("quiet", "CLK")),
    ("CLK", 0, ("quiet", "CLK")),
    ("D", 1, ("quiet", "D")),
    ("CLK", 1, ("arc", "rising_edge", "Q", 1)),
    ("D", 0, ("quiet", "D")),
    ("CLK", 0, ("arc", "falling_edge", "Q", 0)),
    ("D", 1, ("quiet", "D")),
    ("CLK", 1, ("arc", "rising_edge", "Q", 1)),
    ("RESET_B", 0, ("arc", "clear", "Q", 0)),
    ("RESET_B", 1, None),
    ("CLK", 0, ("arc", "falling_edge", "Q", 1)),
    ("D", 0, ("quiet", "D")),
    ("CLK", 1, ("arc", "rising_edge", "Q", 0)),
    ("RESET_B", 0, ("quiet", "RESET_B")),
)

# D alone at both CLK levels once RESET_B is released, for both cells with D and RESET_B
RESET_D_RUN = (
    ("RESET_B", 1, None),
    ("D", 1, ("quiet", "D")),
    ("D", 0, ("quiet", "D")),
    ("CLK", 1, None),
    ("D", 1, ("quiet", "D")),
    ("D", 0, ("quiet", "D")),
)

DEDFFRN_STATES = (
    (("D", 1), "!CLK&D&!RESET_B&!Q"), (("CLK", 1), "CLK&D&!RESET_B&!Q"), (("D", 0), "CLK&!D&!RESET_B&!Q"),
    (("CLK", 0), "!CLK&!D&!RESET_B&!Q"), (("RESET_B", 1), "!CLK&!D&RESET_B&!Q"), (("CLK", 1), "CLK&!D&RESET_B&!Q"),
    (("D", 1), "CLK&D&RESET_B&!Q"), (("CLK", 0), "!CLK&D&RESET_B&Q"), (("D", 0), "!CLK&!D&RESET_B&Q"),
    (("D", 1), "!CLK&D&RESET_B&Q"), (("CLK", 1), "CLK&D&RESET_B&Q"), (("D", 0), "CLK&!D&RESET_B&Q"),
    (("CLK", 0), "!CLK&!D&RESET_B&!Q"), (("D", 1), "!CLK&D&RESET_B&!Q"),
)

DEDFFRN = Cell(
    name="ju_dedffrn_1",
    inputs=("CLK", "D", "RESET_B"),
    outputs=("Q",),
    clock="CLK",
    # every stored value is right at every corner at 1.25 times it in the margins bench, and at 275 ps; at 300 ps
    # one is wrong at ss (runs/dedffrn-margins.md)
    max_transition={"CLK": 0.2},
    storage=('statetable ("CLK D RESET_B", "IQ") {\n      table : "R L H : - : L, R H H : - : H, F L H : - : L, F H H : - : H, '
             'L - H : - : N, H - H : - : N, - - L : - : L";\n    }'),
    functions={"Q": "IQ"},
    arcs=(Arc("Q", "CLK", "rising_edge", "non_unate", (0, 1)), Arc("Q", "CLK", "falling_edge", "non_unate", (0, 1)),
          Arc("Q", "RESET_B", "clear", "positive_unate", (0,))),
    sequence=DEDFFRN_SEQUENCE,
    start={"CLK": 0, "D": 0, "RESET_B": 0},
    states=DEDFFRN_STATES,
    races=tuple(Race(kind, "D", "CLK", f"{kind}_{clock}", edge)
                for clock in ("rising", "falling") for kind in ("setup", "hold") for edge in (1, 0))
    + tuple(Race(kind, "RESET_B", "CLK", f"{kind}_{clock}", 1) for clock in ("rising", "falling") for kind in ("recovery", "removal"))
    + (Race("pulse", "CLK", "CLK", "min_pulse_width", 1), Race("pulse", "CLK", "CLK", "min_pulse_width", 0),
       Race("pulse", "RESET_B", "RESET_B", "min_pulse_width", 0, ("recovery_rising", "recovery_falling"))),
    own_runs={"D": RESET_D_RUN},
)

# ju_sync2rn_1: D shifted through two stages on rising CLK, both cleared while RESET_B is low

SYNC2RN_SEQUENCE = (
    ("RESET_B", 1, ("quiet", "RESET_B")),
    ("D", 1, ("quiet", "D")),
    ("CLK", 1, None),
    ("CLK", 0, None),
    ("CLK", 1, ("arc", "rising_edge", "Q", 1)),
    ("CLK", 0, ("quiet", "CLK")),
    ("CLK", 1, ("quiet", "CLK")),
    ("D", 0, ("quiet", "D")),
    ("CLK", 0, None),
    ("CLK", 1, None),
    ("CLK", 0, None),
    ("CLK", 1, ("arc", "rising_edge", "Q", 0)),
    ("D", 1, None),
    ("CLK", 0, None),
    ("CLK", 1, None),
    ("CLK", 0, None),
    ("CLK", 1, ("arc", "rising_edge", "Q", 1)),
    ("RESET_B", 0, ("arc", "clear", "Q", 0)),
    ("RESET_B", 1, ("quiet", "RESET_B")),
    ("RESET_B", 0, ("quiet", "RESET_B")),
)

SYNC2RN_STATES = (
    (("CLK", 1), "CLK&!D&!RESET_B&!Q"), (("D", 1), "CLK&D&!RESET_B&!Q"), (("CLK", 0), "!CLK&D&!RESET_B&!Q"),
    (("RESET_B", 1), "!CLK&D&RESET_B&!Q"), (("CLK", 1), "CLK&D&RESET_B&!Q"), (("CLK", 0), "!CLK&D&RESET_B&!Q"),
    (("CLK", 1), "CLK&D&RESET_B&Q"), (("D", 0), "CLK&!D&RESET_B&Q"), (("CLK", 0), "!CLK&!D&RESET_B&Q"),
    (("CLK", 1), "CLK&!D&RESET_B&Q"), (("CLK", 0), "!CLK&!D&RESET_B&Q"), (("CLK", 1), "CLK&!D&RESET_B&!Q"),
)

SYNC2RN = Cell(
    name="ju_sync2rn_1",
    inputs=("CLK", "D", "RESET_B"),
    outputs=("Q",),
    clock="CLK",
    max_transition={},
    storage=('ff (IQ1, IQN1) {\n      clocked_on : "CLK";\n      next_state : "D";\n      clear : "!RESET_B";\n    }\n'
             '    ff (IQ2, IQN2) {\n      clocked_on : "CLK";\n      next_state : "IQ1";\n      clear : "!RESET_B";\n    }'),
    functions={"Q": "IQ2"},
    arcs=(Arc("Q", "CLK", "rising_edge", "non_unate", (0, 1)), Arc("Q", "RESET_B", "clear", "positive_unate", (0,))),
    sequence=SYNC2RN_SEQUENCE,
    start={"CLK": 0, "D": 0, "RESET_B": 0},
    states=SYNC2RN_STATES,
    own_runs={"D": RESET_D_RUN},
    races=tuple(Race(kind, "D", "CLK", f"{kind}_rising", edge) for kind in ("setup", "hold") for edge in (1, 0))
    + (Race("recovery", "RESET_B", "CLK", "recovery_rising", 1), Race("removal", "RESET_B", "CLK", "removal_rising", 1),
       Race("pulse", "CLK", "CLK", "min_pulse_width", 1), Race("pulse", "CLK", "CLK", "min_pulse_width", 0),
       Race("pulse", "RESET_B", "RESET_B", "min_pulse_width", 0)),
    # the first stage's output: a metastable first stage shows in s1 long before Q
    watch=("s1",),
)

CELLS = {cell.name: cell for cell in (DEDFF, RSTSYNC, DEDFFRN, SYNC2RN)}
