"""Transistor models for the constraint model."""

import math
import re
from dataclasses import dataclass
from typing import Protocol

from . import fields


class ModelError(Exception):
    """A device model or model card that cannot be used."""


@dataclass(frozen=True)
class Junction:
    """Drain and source diffusions in m2 and m."""

    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float


@dataclass(frozen=True)
class Bias:
    """One transistor at a bias, in SI units. Currents and voltages are magnitudes."""

    w: float
    l: float
    id: float
    vds: float
    vsb: float = 0.0
    junction: Junction | None = None


@dataclass(frozen=True)
class OperatingPoint:
    """Small-signal parameters of one transistor, in SI units."""

    gm: float
    gds: float
    gmb: float
    vgs: float
    vth: float
    vdsat: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    cm: float = 0.0

    @property
    def overdrive(self):
        return self.vgs - self.vth


class DeviceModel(Protocol):
    """What the constraint model asks of a transistor model."""

    description: str
    corners: tuple

    def polarity(self, device: str) -> str:
        """'n' or 'p'."""

    def point(self, device: str, bias: Bias, corner: str) -> OperatingPoint:
        """The operating point of the named device at a bias and corner."""


# SPICE scale factors; 'meg' before 'm' so that 1meg is not read as milli
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
EPSILON_OX = 3.9 * 8.854214871e-12

# Every parameter of a level-1 card that the model reads, with SPICE's default where it has one
LEVEL1 = {
    "level": 1.0, "vto": None, "kp": None, "lambda": None, "tox": None, "gamma": 0.0, "phi": 0.6,
    "ld": 0.0, "cgso": 0.0, "cgdo": 0.0, "cgbo": 0.0, "cj": 0.0, "cjsw": 0.0, "mj": 0.5, "mjsw": 0.5,
    "pb": 0.8,
}
# Parameters a level-1 card may carry that this model does not use
IGNORED = {"rd", "rs", "rsh", "is", "js", "fc", "nsub", "nss", "tpg", "uo", "kf", "af", "tnom", "xj"}


def spice_number(text):
    """A SPICE number such as 14n, 220p or 1meg."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


@dataclass(frozen=True)
class Card:
    name: str
    polarity: str
    values: dict

    def __getitem__(self, key):
        return self.values[key]


def _statements(text):
    """Join continuation lines and drop comments, keeping the first line number of each statement."""
    statements = []
    for number, line in enumerate(text.split("\n"), 1):
        line = re.split(r";|\s\$", line)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise ModelError(f"line {number}: a continuation with nothing before it")
            statements[-1][1] += " " + stripped[1:]
            continue
        statements.append([number, stripped])
    return statements


def parse_cards(text, source="model cards"):
    """Level-1 MOS cards by name from the text of a SPICE model file."""
    cards = {}
    for number, statement in _statements(text):
        where = f"{source}, line {number}"
        words = statement.replace("(", " ").replace(")", " ").split()
        if words[0].lower() != ".model":
            raise ModelError(f"{where}: not a .model card: {statement[:60]!r}")
        if len(words) < 3:
            raise ModelError(f"{where}: a .model card needs a name and a type")
        name, kind = words[1].lower(), words[2].lower()
        if kind not in ("nmos", "pmos"):
            raise ModelError(f"{where}: {name} is a {kind}, not nmos or pmos")
        if name in cards:
            raise ModelError(f"{where}: {name} is defined twice")
        values = dict((key, value) for key, value in LEVEL1.items() if value is not None)
        for word in words[3:]:
            key, equals, value = word.partition("=")
            key = key.lower()
            if not equals or not value:
                raise ModelError(f"{where}: {word!r} is not key=value")
            if key not in LEVEL1 and key not in IGNORED:
                raise ModelError(f"{where}: {name} has {key}, which a level-1 card does not take")
            try:
                values[key] = spice_number(value)
            except ValueError as error:
                raise ModelError(f"{where}: {name} {key}: {error}") from None
        missing = [key for key, default in LEVEL1.items() if default is None and key not in values]
        if missing:
            raise ModelError(f"{where}: {name} has no {', '.join(missing)}")
        if values["level"] != 1:
            raise ModelError(f"{where}: {name} is level {values['level']:g}, not level 1")
        for key in ("kp", "tox", "phi", "pb"):
            if values[key] <= 0:
                raise ModelError(f"{where}: {name} {key} = {values[key]:g} must be above zero")
        if values["lambda"] < 0 or values["gamma"] < 0:
            raise ModelError(f"{where}: {name} lambda and gamma must not be negative")
        cards[name] = Card(name, kind[0], values)
    if not cards:
        raise ModelError(f"{source}: no .model card")
    return cards


def load_cards(path):
    return parse_cards(fields.read(path, "the model cards", ModelError), str(path))


class Level1:
    """The thesis's long-channel model of its Appendix A, with the parameters of SPICE level-1 cards.

    ID = kp/2 W/Leff (VGS - VT)^2 (1 + lambda VDS) in saturation. gm and gds are the exact derivatives
    of that current, as ngspice's level 1 takes them. The thesis's closed forms sqrt(2 kp ID W/L) and
    lambda ID drop the factor (1 + lambda VDS), which it notes as a small error.
    """

    corners = ("nominal",)

    def __init__(self, cards, source="model cards"):
        self.cards = cards
        self.description = f"level 1 from {source}"

    @classmethod
    def load(cls, path):
        return cls(load_cards(path), str(path))

    def card(self, device):
        try:
            return self.cards[device.lower()]
        except KeyError:
            raise ModelError(f"no model card {device} in {self.description} (it has {', '.join(self.cards)})") from None

    def polarity(self, device):
        return self.card(device).polarity

    def point(self, device, bias, corner="nominal"):
        if corner not in self.corners:
            raise ModelError(f"level-1 cards have the one corner 'nominal', not {corner!r}")
        card = self.card(device)
        if bias.w <= 0 or bias.l <= 0 or bias.id <= 0:
            raise ModelError(f"{device}: W, L and ID must be above zero")
        if bias.vds < 0:
            raise ModelError(f"{device}: VDS = {bias.vds:g} V is reversed, which the model does not describe")
        if bias.vsb < 0:
            raise ModelError(f"{device}: a forward-biased source junction (VSB = {bias.vsb:g} V) is outside the model")
        if bias.junction is None:
            raise ModelError(f"{device}: the level-1 model needs the drain and source diffusions")
        leff = bias.l - 2 * card["ld"]
        if leff <= 0:
            raise ModelError(f"{device}: L = {bias.l:g} m leaves no channel after 2 ld")
        length_factor = 1 + card["lambda"] * bias.vds

        # Threshold with body effect, overdrive from the current
        phi, gamma = card["phi"], card["gamma"]
        vth = abs(card["vto"]) + gamma * (math.sqrt(phi + bias.vsb) - math.sqrt(phi))
        beta = card["kp"] * bias.w / leff
        overdrive = math.sqrt(2 * bias.id / (beta * length_factor))
        gm = 2 * bias.id / overdrive
        gds = card["lambda"] * bias.id / length_factor
        gmb = gm * gamma / (2 * math.sqrt(phi + bias.vsb))

        # Meyer capacitances in saturation and the junctions (Appendix A, eqs 9 to 13)
        cox = EPSILON_OX / card["tox"]
        cgs = 2 / 3 * cox * bias.w * leff + card["cgso"] * bias.w
        cgd = card["cgdo"] * bias.w
        cgb = card["cgbo"] * leff
        diffusion = bias.junction
        cdb = self._junction(card, diffusion.drain_area, diffusion.drain_perimeter, bias.vds + bias.vsb)
        csb = self._junction(card, diffusion.source_area, diffusion.source_perimeter, bias.vsb)
        return OperatingPoint(gm, gds, gmb, vth + overdrive, vth, overdrive, cgs, cgd, cgb, cdb, csb)

    @staticmethod
    def _junction(card, area, perimeter, reverse):
        # The thesis's built-in potential psi_o is SPICE's pb; phi is the surface potential of the body effect
        base = 1 + reverse / card["pb"]
        return card["cj"] * area / base ** card["mj"] + card["cjsw"] * perimeter / base ** card["mjsw"]
