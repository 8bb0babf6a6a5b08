from dataclasses import dataclass, field


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int = 1

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    body: str
    width: float
    length: float

    @property
    def nets(self):
        return (self.plus, self.minus, self.body)


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    directions: dict
    devices: tuple = field(default_factory=tuple)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name}: no device {name}")


# CML buffer of the architecture plan (section Circuits, CML buffer). The
# pair is sized at ss by the rule that the fourth stage of a chain reaches
# 95% of VSW. The tail uses L = 0.26 um for output resistance and 12 um in
# all, enough to stay saturated at ss with the pair at balance (see the
# sizing note). It is two devices, one each side of the pair, since the
# kit's device generator stops at 10 um.
CMLBUF_1 = Circuit(
    name="bislice_cmlbuf_1",
    ports=("INP", "INN", "OUTP", "OUTN", "VBN", "VDD", "VSS"),
    directions={"INP": "input", "INN": "input", "OUTP": "output", "OUTN": "output",
                "VBN": "input", "VDD": "power", "VSS": "ground"},
    devices=(
        Mos("pair_p", "sg13_lv_nmos", "OUTN", "INP", "TAIL", "VSS", 6.0, 0.13, 2),
        Mos("pair_n", "sg13_lv_nmos", "OUTP", "INN", "TAIL", "VSS", 6.0, 0.13, 2),
        Mos("tail_a", "sg13_lv_nmos", "TAIL", "VBN", "VSS", "VSS", 6.0, 0.26, 3),
        Mos("tail_b", "sg13_lv_nmos", "TAIL", "VBN", "VSS", "VSS", 6.0, 0.26, 3),
        Resistor("load_p", "rppd", "VDD", "OUTP", "VDD", 0.5, 2.65),
        Resistor("load_n", "rppd", "VDD", "OUTN", "VDD", 0.5, 2.65),
    ),
)

CIRCUITS = {circuit.name: circuit for circuit in (CMLBUF_1,)}
