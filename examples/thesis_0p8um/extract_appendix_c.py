#!/usr/bin/env python3
"""Appendix C netlist from the reference copy of the thesis."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kelmo.devices import spice_number  # noqa: E402

SCRIPT = "examples/thesis_0p8um/extract_appendix_c.py"
TITLE = 'the thesis "Design of Op-Amp for Analog to Digital Converters" (Roorkee, 2007), Appendix C'
HEADING = re.compile(r"^#+\s*\**\s*Appendix C\b", re.IGNORECASE)
ELEMENT = re.compile(r"^[mrcixv]\w*$", re.IGNORECASE)
MOS_KEYS = {"w", "l", "ad", "as", "pd", "ps", "nrd", "nrs"}


class ExtractError(Exception):
    """Text that is not the netlist it should be."""


def section(text):
    """Lines of Appendix C, from its heading to the line that ends the subcircuit."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if HEADING.match(line.strip())), None)
    if start is None:
        raise ExtractError("no Appendix C heading")
    for end in range(start, len(lines)):
        if re.search(r"(^|\s)\.ends\b", lines[end], re.IGNORECASE):
            return lines[start:end + 1]
    raise ExtractError("Appendix C has no .ends")


def tokens(lines):
    """Words of the netlist, with the number of the line each came from, markdown headings left out."""
    words = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words += [(word, number) for word in stripped.split()]
    return words


def number(word, statement):
    try:
        return spice_number(word)
    except ValueError:
        raise ExtractError(f"{statement}: {word!r} is not a number") from None


def statements(words):
    """Split the run-together words into SPICE statements, each checked against its element's form."""
    result = []
    position = 0

    def take(count, what):
        nonlocal position
        if position + count > len(words):
            raise ExtractError(f"{what} runs off the end of the netlist")
        taken = [word for word, _ in words[position:position + count]]
        position += count
        return taken

    def parameters(statement):
        nonlocal position
        taken = []
        while position < len(words) and "=" in words[position][0]:
            word = words[position][0]
            key, _, value = word.partition("=")
            if not key or not value:
                raise ExtractError(f"{statement}: {word!r} is not key=value")
            taken.append(word)
            position += 1
        return taken

    def starts_statement(word):
        return word.startswith(".") or bool(ELEMENT.match(word))

    while position < len(words):
        word, line = words[position]
        lowered = word.lower()
        where = f"line {line}, {word!r}"
        if lowered == ".model":
            head = take(3, f"{where}: .model")
            if head[2].lower() not in ("nmos", "pmos"):
                raise ExtractError(f"{where}: model {head[1]} is a {head[2]}, not nmos or pmos")
            statement = head + parameters(f"model {head[1]}")
            if len(statement) == 3:
                raise ExtractError(f"{where}: model {head[1]} has no parameters")
            result.append(("model", statement))
        elif lowered == ".subckt":
            head = take(2, f"{where}: .subckt")
            nodes = []
            while position < len(words) and not starts_statement(words[position][0]):
                nodes += take(1, f"{where}: .subckt")
            if not nodes:
                raise ExtractError(f"{where}: subcircuit {head[1]} has no nodes")
            result.append(("subckt", head + nodes))
        elif lowered == ".ends":
            result.append(("ends", take(1, where)))
        elif lowered.startswith("."):
            raise ExtractError(f"{where}: {word} is not a card of this netlist")
        elif lowered[0] == "m" and ELEMENT.match(word):
            statement = take(6, f"{where}: transistor")
            for key in statement[1:5] + statement[5:6]:
                if "=" in key or key.startswith("."):
                    raise ExtractError(f"{where}: transistor {word} needs four nodes and a model, found {key!r}")
            statement += parameters(f"transistor {word}")
            for item in statement[6:]:
                key, _, value = item.partition("=")
                if key.lower() not in MOS_KEYS:
                    raise ExtractError(f"{where}: transistor {word} has {key}, which is not a geometry")
                number(value, f"{where}: transistor {word}")
            if not {"w", "l"} <= {item.partition("=")[0].lower() for item in statement[6:]}:
                raise ExtractError(f"{where}: transistor {word} has no w or l")
            result.append(("mos", statement))
        elif lowered[0] in "rciv" and ELEMENT.match(word):
            statement = take(4, f"{where}: element")
            for node in statement[1:3]:
                if "=" in node or node.startswith("."):
                    raise ExtractError(f"{where}: element {word} needs two nodes, found {node!r}")
            number(statement[3], f"{where}: element {word}")
            result.append(("element", statement))
        elif lowered[0] == "x" and ELEMENT.match(word):
            statement = take(1, where)
            while position < len(words) and not starts_statement(words[position][0]):
                statement += take(1, where)
            if len(statement) < 3:
                raise ExtractError(f"{where}: instance {word} needs nodes and a subcircuit name")
            result.append(("instance", statement))
        else:
            raise ExtractError(f"{where}: this word does not start a statement")
    return result


def check(parsed):
    """Names used are names defined, each defined once."""
    models = [statement[1].lower() for kind, statement in parsed if kind == "model"]
    subcircuits = [statement[1].lower() for kind, statement in parsed if kind == "subckt"]
    names = [statement[0].lower() for kind, statement in parsed if kind in ("mos", "element", "instance")]
    for group, what in ((models, "model"), (subcircuits, "subcircuit"), (names, "element")):
        twice = sorted({name for name in group if group.count(name) > 1})
        if twice:
            raise ExtractError(f"{what} {', '.join(twice)} defined twice")
    for kind, statement in parsed:
        if kind == "mos" and statement[5].lower() not in models:
            raise ExtractError(f"transistor {statement[0]} uses model {statement[5]}, which is not defined")
        if kind == "instance" and statement[-1].lower() not in subcircuits:
            raise ExtractError(f"instance {statement[0]} uses subcircuit {statement[-1]}, which is not defined")
    kinds = [kind for kind, _ in parsed]
    if kinds.count("subckt") != kinds.count("ends"):
        raise ExtractError("a .subckt without its .ends")
    if not models or not any(kind == "mos" for kind in kinds):
        raise ExtractError("no model card or no transistor")


def extract(text):
    """The model cards and the netlist of Appendix C, as two lists of statements."""
    parsed = statements(tokens(section(text)))
    check(parsed)
    cards = [" ".join(statement) for kind, statement in parsed if kind == "model"]
    netlist = [" ".join(statement) for kind, statement in parsed if kind != "model"]
    return cards, netlist


def header(what):
    return [
        f"* {what} of {TITLE}",
        f"* Generated by {SCRIPT} from the reference copy of the thesis. Do not edit; run the script again.",
        "* Statements are split where the reference copy runs them together, and are otherwise as printed.",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the Appendix C netlist and model cards of the thesis")
    parser.add_argument("reference", help="the reference copy of the thesis (markdown)")
    parser.add_argument("--out", default="tests/fixtures", help="folder for the generated files")
    parser.add_argument("--excerpt", help="also copy Appendix C of the reference to this file, as it stands")
    args = parser.parse_args(argv)

    reference = Path(args.reference)
    try:
        text = reference.read_text()
        cards, netlist = extract(text)
    except (OSError, ExtractError) as error:
        print(f"extract: {reference}: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "thesis_appendix_c_cards.lib").write_text("\n".join(header("Level-1 model cards") + cards) + "\n")
    (out / "thesis_appendix_c.spice").write_text("\n".join(header("Op-amp netlist") + netlist) + "\n")
    print(f"extract: {len(cards)} model cards and {len(netlist)} netlist statements into {out}")
    if args.excerpt:
        Path(args.excerpt).write_text("\n".join(section(text)) + "\n")
        print(f"extract: Appendix C copied to {args.excerpt}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
