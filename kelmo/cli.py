"""kelmo command line."""

import argparse
import sys

from . import amplifier, design, devices, emit, tables, thesis


def _emit(arguments):
    point = design.load(arguments.design)
    emit.write(point, arguments.netlist, arguments.layout_parameters)
    return 0


def _value(value):
    if isinstance(value, str):
        return value
    if value is None:
        return "none"
    return f"{value:.6g}"


def _predict(arguments):
    circuit = amplifier.load(arguments.design)
    if arguments.cards:
        model = devices.Level1.load(arguments.cards)
    else:
        model = tables.Tables(arguments.tables)
    corner = arguments.corner or model.corners[0]
    figures = thesis.predict(circuit, model, corner)
    print(f"# {circuit.name}: {model.description}, corner {corner}")
    for figure in figures:
        line = f"{figure.name} = {_value(figure.value)}"
        if figure.unit:
            line += f" {figure.unit}"
        comment = f"eq {figure.equation}" if figure.equation[0].isdigit() else figure.equation
        if figure.note:
            comment += f", {figure.note}"
        print(f"{line}  # {comment}")
    unknown = [figure.name for figure in figures if figure.value is None]
    if unknown:
        print(f"kelmo: no value for {', '.join(unknown)}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelmo")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("emit", help="write the netlist and the layout parameters of a design point")
    writer.add_argument("design")
    writer.add_argument("--netlist", required=True)
    writer.add_argument("--layout-parameters", required=True)
    writer.set_defaults(run=_emit)
    predictor = commands.add_parser("predict", help="print every figure of the constraint model for an amplifier")
    predictor.add_argument("design", help="amplifier description (TOML)")
    source = predictor.add_mutually_exclusive_group(required=True)
    source.add_argument("--cards", help="SPICE level-1 model cards")
    source.add_argument("--tables", help="folder of the kit's gm/ID tables (make tables)")
    predictor.add_argument("--corner", help="a corner of the model (the first one if not given)")
    predictor.set_defaults(run=_predict)
    arguments = parser.parse_args(argv)

    try:
        return arguments.run(arguments)
    except (design.DesignError, amplifier.AmplifierError, devices.ModelError) as error:
        print(f"kelmo: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
