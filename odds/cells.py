"""What each cell of the library does, for the characteriser and the view writers."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    kind: str = "combinational"


@dataclass(frozen=True)
class FlipFlop:
    clock: str = "CLK"
    data: str = "D"
    state: str = "IQ"
    inverted: str = "IQN"
    # Q at power-up; signoff's start must hold the slave's storage net to match
    power_up: int = 0
    # Liberty next_state when it is not the data pin: a T flip-flop takes its inverse, and the
    # droop detector at equal supplies always takes 1
    next_state: str = ""
    # active-low asynchronous clear, if any
    clear: str = ""
    # the clock edge that stores: "rising" or "falling"
    edge: str = "rising"


@dataclass(frozen=True)
class CellInfo:
    name: str
    description: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)
    arcs: tuple = ()
    kit_equivalent: str = ""
    endcap: bool = False
    # fill: no tap and no signal, LEF CLASS CORE SPACER
    spacer: bool = False
    # power ports, each at the corner's VDD; VSS is the only ground
    supplies: tuple = ("VDD",)
    # related power pin of each signal pin that is not on VDD
    pin_power: dict = field(default_factory=dict)
    flipflop: FlipFlop = None
    # a block of slices, characterised on the reduced grid of the Liberty writer
    block: bool = False

    @property
    def signals(self):
        return not (self.endcap or self.spacer)

    @property
    def macro_class(self):
        if self.endcap:
            return "CORE WELLTAP"
        return "CORE SPACER" if self.spacer else "CORE"

    def power_of(self, pin):
        return self.pin_power.get(pin, "VDD")


CATALOG = {
    "odds_delay_1": CellInfo(
        name="odds_delay_1",
        description="Delay stage: two inverters in series, each sized as sg13g2_inv_1, on the core supply.",
        inputs=("A",),
        outputs={"Y": "A"},
        arcs=(Arc("A", "Y", "positive_unate"),),
        kit_equivalent="sg13g2_buf_1",
    ),
    "odds_tdelay_1": CellInfo(
        name="odds_tdelay_1",
        description="Delay stage on the test supply: odds_delay_1 with its PMOS sources on VDDT, "
                    "its NWell and well tap on VDD.",
        inputs=("A",),
        outputs={"Y": "A"},
        arcs=(Arc("A", "Y", "positive_unate"),),
        kit_equivalent="sg13g2_buf_1",
        supplies=("VDD", "VDDT"),
        # the first inverter's PMOS sources are on VDDT, so A belongs to VDDT as well
        pin_power={"A": "VDDT", "Y": "VDDT"},
    ),
    "odds_sample_1": CellInfo(
        name="odds_sample_1",
        description="Sampling flip-flop: rising-edge master-slave with transmission gates, no reset.",
        inputs=("CLK", "D"),
        outputs={"Q": "IQ", "QN": "IQN"},
        arcs=(Arc("CLK", "Q", "non_unate", "rising_edge"), Arc("CLK", "QN", "non_unate", "rising_edge")),
        kit_equivalent="sg13g2_dfrbp_1",
        flipflop=FlipFlop(),
    ),
    "odds_tff_1": CellInfo(
        name="odds_tff_1",
        description="T flip-flop: toggles on the rising edge of CLK, asynchronous active-low reset RN; "
                    "the divider slice.",
        inputs=("CLK", "RN"),
        outputs={"Q": "IQ", "QN": "IQN"},
        arcs=(Arc("CLK", "Q", "non_unate", "rising_edge"), Arc("CLK", "QN", "non_unate", "rising_edge"),
              Arc("RN", "Q", "positive_unate", "clear"), Arc("RN", "QN", "negative_unate", "preset")),
        kit_equivalent="sg13g2_dfrbp_1",
        flipflop=FlipFlop(data="", next_state="IQN", clear="RN"),
    ),
    "odds_dffn_1": CellInfo(
        name="odds_dffn_1",
        description="D flip-flop: stores D on the falling edge of CLK, asynchronous active-low reset RN; "
                    "the divider's 90 degree stage.",
        inputs=("CLK", "D", "RN"),
        outputs={"Q": "IQ", "QN": "IQN"},
        arcs=(Arc("CLK", "Q", "non_unate", "falling_edge"), Arc("CLK", "QN", "non_unate", "falling_edge"),
              Arc("RN", "Q", "positive_unate", "clear"), Arc("RN", "QN", "negative_unate", "preset")),
        kit_equivalent="sg13g2_dfrbp_1",
        flipflop=FlipFlop(clear="RN", edge="falling"),
    ),
    "odds_detector_8": CellInfo(
        name="odds_detector_8",
        description="Droop detector, N = 8: a control line of 8 odds_delay_1 and an experimental line of "
                    "6 odds_tdelay_1 on VDDT, each clocking an odds_sample_1 that samples the other line. "
                    "Modelled at equal supplies, where every rising CLK takes CAL to 1 and DET to 0.",
        inputs=("CLK",),
        outputs={"CAL": "IQ", "DET": "IQN"},
        arcs=(Arc("CLK", "CAL", "non_unate", "rising_edge"), Arc("CLK", "DET", "non_unate", "rising_edge")),
        supplies=("VDD", "VDDT"),
        flipflop=FlipFlop(data="", next_state="1"),
        block=True,
    ),
    "odds_endtap": CellInfo(
        name="odds_endtap",
        description="End and tap slice: substrate and well taps and the well continuation at the ends of a line.",
        kit_equivalent="sg13g2_fill_2",
        endcap=True,
    ),
    "odds_fill_1": CellInfo(
        name="odds_fill_1",
        description="Fill slice, one site: rails, wells and implants, no device and no tap.",
        kit_equivalent="sg13g2_fill_1",
        spacer=True,
    ),
}


def info(name):
    if name not in CATALOG:
        raise KeyError(f"{name} is not a cell of the library")
    return CATALOG[name]
