"""kelmo command line."""

import argparse
import sys
from pathlib import Path

from . import amplifier, compare, corners, design, devices, emit, parasitics, passives, sizing, tables, thesis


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


def _compare(arguments):
    try:
        predicted = compare.read_prediction(arguments.prediction)
        simulated = compare.read_values(arguments.values)
        tolerances = compare.read_tolerances(arguments.tolerances)
        comparison = compare.compare(predicted, simulated, tolerances)
    except compare.CompareError as error:
        print(f"kelmo: {error}", file=sys.stderr)
        return 2
    print("\n".join(compare.render(comparison)))
    return 1 if comparison.over else 0


def _size(arguments):
    settings = sizing.read_settings(arguments.sizing)
    limits = Path(arguments.limits) if arguments.limits else settings.limits
    rows = sizing.read_limits(limits)
    kit_tables = tables.Tables(arguments.tables, kit=settings.kit, lock=limits)
    corner_list = corners.read(settings.config)
    missing = sorted({corner.devices for corner in corner_list} - set(kit_tables.corners))
    if missing:
        raise sizing.SizingError(f"{settings.config}: no transistor table of {', '.join(missing)}")
    sizer = sizing.Sizer(settings, kit_tables, passives.Passives(arguments.tables, settings.config, settings.kit),
                         parasitics.Parasitics(settings.parasitics), corner_list, rows)
    best = sizer.size(settings.start)

    # Write the design point and its prediction
    command = f"kelmo size {arguments.sizing}"
    outputs = ((Path(arguments.design or settings.design), sizing.design_text(best.point, command, best)),
               (Path(arguments.prediction or settings.prediction),
                sizing.prediction_text(sizing.prediction_rows(sizer, best.point), command)))
    for path, text in outputs:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"kelmo: wrote {path}")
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
    comparer = commands.add_parser("compare", help="print kelmo's predicted figures against a sign-off run's values")
    comparer.add_argument("prediction", help="prediction of kelmo size (CSV)")
    comparer.add_argument("values", help="signoff's spec/values.csv")
    comparer.add_argument("--tolerances", required=True, metavar="TOML", help="tolerance of each row")
    comparer.set_defaults(run=_compare)
    sizer = commands.add_parser("size", help="size the OTA for the least supply current over every corner")
    sizer.add_argument("sizing", help="sizing file (TOML)")
    sizer.add_argument("--tables", default=str(tables.TABLES), help="folder of the gm/ID and passive tables")
    sizer.add_argument("--limits", help="limits in place of the sizing file's")
    sizer.add_argument("--design", help="design point to write in place of the sizing file's")
    sizer.add_argument("--prediction", help="prediction to write in place of the sizing file's")
    sizer.set_defaults(run=_size)
    arguments = parser.parse_args(argv)

    try:
        return arguments.run(arguments)
    except (design.DesignError, amplifier.AmplifierError, devices.ModelError, sizing.SizingError) as error:
        print(f"kelmo: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
