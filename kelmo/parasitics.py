"""Layout parasitics of the OTA, from an extracted netlist."""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from . import design, emit, fields, ota
from .devices import ModelError, spice_number as number

# Nets of the OTA and the supplies, whose wiring does not scale with the devices
NETS = ("vdd", "vss", "inp", "inn", "out", "ibias", "pd", "pdb", "tail", "mir", "n1", "z")
SUPPLIES = ("vdd", "vss")
KINDS = {"nfet_01v8": "n", "pfet_01v8": "p"}

# Which node of the constraint model each wiring capacitance joins. Capacitance between out
# and z, or between n1 and out, lies across Cc, and so does n1 to inn in the followers, where
# inn is out. Between n1 and z it lies across Rc, which has no node of its own in the model,
# so it is left out.
ACROSS_CC = ({"out", "z"}, {"n1", "out"}, {"inn", "n1"})
ACROSS_RC = ({"n1", "z"},)
NODES = {"n1": "c1", "out": "ctl", "mir": "c2", "inn": "inn", "tail": "tail", "ibias": "ibias"}

# Nets whose p diffusion lies in the input pair's well, which is the tail
PAIR_WELL = ("tail", "mir", "n1")


def _net(name):
    """The net of a node name, with the pieces of a resistance extraction joined."""
    base = name.split("__", 1)[0].lower()
    return base


def read_extracted(path):
    """Wiring capacitances (F, by pair of nets), the diffusions of every transistor and the dummies' gates.

    A dummy is a transistor whose drain, gate and source lie on one net. Its gates are kept as
    total width (um) by net, body, kind and length (um).
    """
    text = fields.read(path, "the extracted netlist", ModelError)
    capacitance = {}
    diffusion = {}
    dummies = {}
    inside = False
    seen_devices = 0
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        if head.startswith("c"):
            if len(words) < 4:
                raise ModelError(f"{path}:{number_}: a capacitor needs two nodes and a value: {line}")
            first, second = _net(words[1]), _net(words[2])
            try:
                value = number(words[3])
            except ValueError:
                raise ModelError(f"{path}:{number_}: {words[3]!r} is not a capacitance") from None
            if first != second:
                key = tuple(sorted((first, second)))
                capacitance[key] = capacitance.get(key, 0.0) + value
        elif head.startswith("x"):
            model = next((word for word in words[1:] if word.startswith(emit.KIT)), None)
            if model is None:
                raise ModelError(f"{path}:{number_}: no kit device in {line}")
            kind = model[len(emit.KIT):]
            if kind not in KINDS:
                continue
            nodes = [_net(word) for word in words[1:5]]
            sizes = {}
            for word in words[words.index(model) + 1:]:
                key, equals, value = word.partition("=")
                try:
                    if not equals:
                        raise ValueError(word)
                    sizes[key.lower()] = number(value)
                except ValueError:
                    raise ModelError(f"{path}:{number_}: {word!r} is not a size") from None
            missing = [key for key in ("ad", "as", "pd", "ps") if key not in sizes]
            if missing:
                raise ModelError(f"{path}:{number_}: no {', '.join(missing)} in {line}")
            for node, area, perimeter in ((nodes[0], sizes["ad"], sizes["pd"]), (nodes[2], sizes["as"], sizes["ps"])):
                key = (node, KINDS[kind])
                total = diffusion.get(key, (0.0, 0.0))
                diffusion[key] = (total[0] + area, total[1] + perimeter)
            if nodes[0] == nodes[1] == nodes[2]:
                missing = [key for key in ("w", "l") if key not in sizes]
                if missing:
                    raise ModelError(f"{path}:{number_}: no {', '.join(missing)} in {line}")
                key = (nodes[0], nodes[3], KINDS[kind], round(sizes["l"], 4))
                dummies[key] = dummies.get(key, 0.0) + sizes["w"]
            seen_devices += 1
        elif head.startswith(("r", "m", "d", "q", "l", "v", "i", "e", "g", "f", "h", "b")):
            continue
        else:
            raise ModelError(f"{path}:{number_}: an unknown line: {line}")
    if not seen_devices:
        raise ModelError(f"{path}: no transistor of the kit")
    return capacitance, diffusion, dummies


def drawn_diffusion(point):
    """Diffusions (um2, um) that the design point's netlist gives each net, by device kind."""
    diffusion = {}
    for transistor in point.transistors.values():
        sizes = emit._junctions(transistor)
        words = transistor.nodes.split()
        for node, area, perimeter in ((words[0], sizes["ad"], sizes["pd"]), (words[2], sizes["as"], sizes["ps"])):
            key = (node, KINDS[transistor.kind])
            total = diffusion.get(key, (0.0, 0.0))
            diffusion[key] = (total[0] + area, total[1] + perimeter)
    return diffusion


def measures(point):
    """The size of each net that its wiring follows, in um.

    That is the width of the devices whose drain, gate or source is on the net, with Cc's two
    sides added for z and for out, the nets of its plates.
    """
    sizes = {net: 0.0 for net in NETS}
    for transistor in point.transistors.values():
        for node in set(transistor.nodes.split()[:3]):
            sizes[node] += transistor.total_width
    sizes["z"] = point.passives["cc"].w + point.passives["cc"].l
    sizes["out"] += point.passives["cc"].w + point.passives["cc"].l
    return sizes


def build(point, extracted, report):
    """The parasitic table of a layout, from its design point, extracted netlist and signoff's report."""
    capacitance, diffusion, dummies = read_extracted(extracted)
    unknown = sorted({net for pair in capacitance for net in pair} - set(NETS))
    if unknown:
        raise ModelError(f"{extracted}: nets {', '.join(unknown)} are not nets of the OTA")
    try:
        figures = json.loads(fields.read(report, "signoff's report", ModelError))["figures"]
        wiring = float(figures[f"{point.cell}.wiring_fF"])
        area = float(figures[f"{point.cell}.area_um2"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise ModelError(f"{report}: no figures {point.cell}.wiring_fF and {point.cell}.area_um2") from None
    if not (math.isfinite(wiring) and math.isfinite(area) and area > 0):
        raise ModelError(f"{report}: wiring {wiring} fF and area {area} um2 must be finite numbers")
    outside = sorted(({net for net, _ in diffusion} | {net for net, body, *_ in dummies} |
                      {body for net, body, *_ in dummies}) - set(NETS))
    if outside:
        raise ModelError(f"{extracted}: transistors on nets {', '.join(outside)}, which are not nets of the OTA")
    total = sum(capacitance.values()) * 1e15
    if abs(total - wiring) > 0.01 * wiring:
        raise ModelError(f"{extracted} holds {total:.1f} fF of wiring and {report} says {wiring:.1f} fF, "
                         "so they are not of one run")
    drawn = drawn_diffusion(point)
    extra = {}
    for key in sorted(set(diffusion) | set(drawn)):
        have, want = diffusion.get(key, (0.0, 0.0)), drawn.get(key, (0.0, 0.0))
        extra[key] = (have[0] - want[0], have[1] - want[1])
    return {"capacitance": capacitance, "diffusion": extra, "dummies": dummies, "measures": measures(point),
            "wiring_ff": wiring, "area_um2": area, "footprint_um2": ota.footprint(point)}


def render(table, point, extracted, report, generator, run=None):
    lines = [
        "# Parasitic table of the OTA's layout",
        f"# Generated by {generator} from {extracted}, {report} and {point.source}"
        + (f" of {run}" if run else "") + "; rebuild it, do not edit it.",
        "# Wiring capacitance in fF between nets; extra diffusion in um2 and um is the layout's less the",
        "# design point's netlist. Dummies are total gate width in um by net, body, kind and length in um.",
        "# measures are the device width on each net (um), Cc's sides for z.",
        "# The area scales with the devices' drawn footprint (kelmo.ota.footprint).",
        f"wiring_ff = {table['wiring_ff']:.4f}",
        f"area_um2 = {table['area_um2']:.4f}",
        f"footprint_um2 = {table['footprint_um2']:.4f}",
        "",
        "[capacitance]",
    ]
    for (first, second), value in sorted(table["capacitance"].items()):
        lines.append(f'"{first} {second}" = {value * 1e15:.5g}')
    lines += ["", "[diffusion]"]
    for (net, kind), (area, perimeter) in sorted(table["diffusion"].items()):
        lines.append(f'"{net} {kind}" = [{area:.5g}, {perimeter:.5g}]')
    lines += ["", "[dummies]"]
    for (net, body, kind, length), width in sorted(table["dummies"].items()):
        lines.append(f'"{net} {body} {kind} {length:g}" = {width:.5g}')
    lines += ["", "[measures]"]
    for net, value in table["measures"].items():
        lines.append(f"{net} = {value:.5g}")
    return "\n".join(lines) + "\n"


class Parasitics:
    """The table of one layout, scaled to another design point."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            table = tomllib.loads(fields.read(path, "the parasitic table", ModelError))
        except tomllib.TOMLDecodeError as error:
            raise ModelError(f"{path}: not a TOML file ({error})") from None
        fields.check_keys(table, ("wiring_ff", "area_um2", "footprint_um2", "capacitance", "diffusion", "dummies",
                                  "measures"), str(path), ModelError)
        self.area = fields.number(table, "area_um2", str(path), ModelError, above=0)
        self.footprint = fields.number(table, "footprint_um2", str(path), ModelError, above=0)
        for key in ("capacitance", "diffusion", "dummies", "measures"):
            if not isinstance(table.get(key), dict):
                raise ModelError(f"{path}: missing the [{key}] table")
        self.capacitance = {}
        for key, value in table["capacitance"].items():
            pair = key.split()
            if len(pair) != 2 or not set(pair) <= set(NETS):
                raise ModelError(f"{path}: {key!r} is not a pair of the OTA's nets")
            self.capacitance[tuple(pair)] = fields.number(table["capacitance"], key, str(path), ModelError, low=0) * 1e-15
        self.diffusion = {}
        for key, value in table["diffusion"].items():
            parts = key.split()
            if len(parts) != 2 or parts[0] not in NETS or parts[1] not in KINDS.values():
                raise ModelError(f"{path}: {key!r} is not a net and a device kind")
            if not isinstance(value, list) or len(value) != 2:
                raise ModelError(f"{path}: diffusion {key} must be [area, perimeter]")
            area = fields.number({"area": value[0]}, "area", f"{path}: {key}", ModelError)
            perimeter = fields.number({"perimeter": value[1]}, "perimeter", f"{path}: {key}", ModelError)
            self.diffusion[tuple(parts)] = (area, perimeter)
        self.dummies = {}
        for key in table["dummies"]:
            parts = key.split()
            if len(parts) != 4 or parts[0] not in NETS or parts[1] not in NETS or parts[2] not in KINDS.values():
                raise ModelError(f"{path}: {key!r} is not a net, a body net, a device kind and a length")
            try:
                length = float(parts[3])
            except ValueError:
                length = math.nan
            if not (math.isfinite(length) and length > 0):
                raise ModelError(f"{path}: {key!r} has no length above zero")
            width = fields.number(table["dummies"], key, str(path), ModelError, above=0)
            self.dummies[(parts[0], parts[1], parts[2], length)] = width
        missing = [net for net in NETS if net not in table["measures"]]
        if missing:
            raise ModelError(f"{path}: no measure of {', '.join(missing)}")
        self.measures = {net: fields.number(table["measures"], net, str(path), ModelError, low=0) for net in NETS}

    def area_of(self, point):
        """Layout area in um2, scaled from the table's layout by the devices' footprint."""
        return self.area * ota.footprint(point) / self.footprint

    def ratio(self, point, net):
        """How a net's wiring grows from the table's layout to a design point."""
        if net in SUPPLIES or self.measures[net] == 0:
            return 1.0
        return measures(point)[net] / self.measures[net]

    def between(self, point):
        """(first net, second net, F) of every wiring capacitance, scaled to a design point."""
        sizes = measures(point)
        ratio = {net: 1.0 if net in SUPPLIES or self.measures[net] == 0 else sizes[net] / self.measures[net]
                 for net in NETS}
        result = []
        for (first, second), value in self.capacitance.items():
            signal = [net for net in (first, second) if net not in SUPPLIES]
            scaled = value * sum(ratio[net] for net in signal) / len(signal) if signal else value
            result.append((first, second, scaled))
        return result

    def junctions(self, point, tables, corner, levels):
        """(net, body, F) of every junction that the layout adds, at the net's reverse bias from levels."""
        kinds = {"n": "nfet_01v8", "p": "pfet_01v8"}
        result = []
        for (net, kind), (area, perimeter) in self.diffusion.items():
            body = "vss" if kind == "n" else ("tail" if net in PAIR_WELL else "vdd")
            if net == body or (area <= 0 and perimeter <= 0):
                continue
            reverse = abs(levels[body] - levels[net])
            scale = self.ratio(point, net)
            result.append((net, body, scale * tables.junction(kinds[kind], corner, max(area, 0.0) * 1e-12,
                                                               max(perimeter, 0.0) * 1e-6, 0.0, reverse)))
        return result

    def dummy_gates(self, tables, corner, levels):
        """(net, body, F) of every dummy's gate, off with its channel at the net and its body reverse-biased.

        The table's body bias ends at 0.3 V, so a larger reverse bias is taken there, which
        reads the gate a little high.
        """
        models = {"n": "nfet_01v8", "p": "pfet_01v8"}
        result = []
        for (net, body, kind, length), width in self.dummies.items():
            if net == body:
                continue
            table = tables.table(models[kind], corner)
            reverse = min(abs(levels[body] - levels[net]), float(table.vsb[-1]))
            values = tables.at_vgs(models[kind], corner, length * 1e-6, 0.0, 0.0, reverse)
            # The overlaps join the gate to its own source and drain, so only the body's part counts
            gate = (values["cgg"] - values["cgs"] - values["cgd"]) * width * 1e-6 / table.width
            result.append((net, body, gate))
        return result

    def extra(self, point, tables, corner, vdd):
        """Capacitance in F that the layout adds: across Cc, and from each node of the model to the rest."""
        result = {"cc": 0.0, **{key: 0.0 for key in NODES.values()}}
        for first, second, scaled in self.between(point):
            pair = {first, second}
            if pair in ACROSS_CC:
                result["cc"] += scaled
                continue
            if pair in ACROSS_RC or pair == {"inn", "out"}:
                continue
            for net in (first, second):
                if net in NODES:
                    result[NODES[net]] += scaled

        # Junctions that the layout adds (dummies and shared strips), at half the supply
        kinds = {"n": "nfet_01v8", "p": "pfet_01v8"}
        for (net, kind), (area, perimeter) in self.diffusion.items():
            if net not in NODES or (area <= 0 and perimeter <= 0):
                continue
            scale = self.ratio(point, net)
            result[NODES[net]] += scale * tables.junction(kinds[kind], corner, max(area, 0.0) * 1e-12,
                                                          max(perimeter, 0.0) * 1e-6, 0.0, vdd / 2)
        return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelmo.parasitics")
    parser.add_argument("design", help="the design point of the extracted layout")
    parser.add_argument("--extracted", required=True, help="signoff's extracted netlist of that layout")
    parser.add_argument("--report", required=True, help="signoff's report.json of the same run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", help="the run that made the extraction, for the file's header")
    arguments = parser.parse_args(argv)
    try:
        point = design.load(arguments.design)
        table = build(point, arguments.extracted, arguments.report)
    except (ModelError, design.DesignError) as error:
        print(f"kelmo: {error}", file=sys.stderr)
        return 1
    generator = "python3 -m kelmo.parasitics"
    Path(arguments.out).write_text(render(table, point, arguments.extracted, arguments.report, generator, arguments.run))
    print(f"kelmo: wrote {arguments.out} ({table['wiring_ff']:.1f} fF of wiring, {len(table['capacitance'])} pairs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
