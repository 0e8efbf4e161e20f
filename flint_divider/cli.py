import argparse
import sys
from pathlib import Path

from . import build
from .params import SCHEMA, ParamError, read_mapping


def is_array(path):
    """Whether a parameter set states an array topology; an unreadable set is refused later, when it is built."""
    try:
        kind = read_mapping(path).get("topology")
    except ParamError:
        return False
    return SCHEMA.get(kind, {}).get("kind") == "array"


def parameter_sets(names):
    if not names:
        found = sorted(Path("cells").glob("*/*.yaml"))
    else:
        found = []
        for name in names:
            path = Path(name)
            if path.suffix in (".yaml", ".yml"):
                found.append(path)
            else:
                found.append(Path("cells") / name / (name + ".yaml"))

    # arrays are built from their slices' views, so they come last
    return [path for path in found if not is_array(path)] + [path for path in found if is_array(path)]


def command_build(arguments):
    failed = 0
    for source in parameter_sets(arguments.cells):
        try:
            folder = build.build_cell(source, arguments.build)
        except ParamError as error:
            print("refused: %s" % error, file=sys.stderr)
            failed += 1
            continue
        except Exception as error:
            print("failed: %s: %s" % (source, error), file=sys.stderr)
            failed += 1
            continue
        print("built %s" % folder)
        if arguments.update:
            for path in build.update_views(folder.name, arguments.build):
                print("updated %s" % path)
    return 1 if failed else 0


def command_headroom(arguments):
    from . import headroom

    text = headroom.document()
    target = Path(arguments.build) / "doc" / "headroom.rst"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print("wrote %s" % target)
    if arguments.update:
        Path("doc/headroom.rst").write_text(text)
        print("updated doc/headroom.rst")
    return 0


def publish(paths, update):
    """Report written views and, with update, copy each over the committed one in cells/CELL."""
    for path in paths:
        print("wrote %s" % path)
        if update:
            target = Path("cells") / path.parent.name / path.name
            target.write_text(path.read_text())
            print("updated %s" % target)


def command_char(arguments):
    from . import characterise

    cells = [path.stem for path in parameter_sets(arguments.cells)]
    if arguments.confirm:
        return command_confirm(characterise, cells, arguments)
    try:
        tables = characterise.characterise(cells, arguments.build, arguments.jobs, schematic=arguments.schematic)
    except (characterise.CharacteriseError, ParamError) as error:
        print("failed: %s" % error, file=sys.stderr)
        return 1
    if arguments.schematic:
        # an upper bound beside the extracted table, never a committed view
        for cell, rows in tables.items():
            path = Path(arguments.build) / "schematic" / (cell + ".csv")
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(characterise.table_text(cell, rows, "cells/%s/%s.spice" % (cell, cell)))
            print(path.read_text(), end="")
        return 0
    publish(characterise.write_tables(tables, arguments.build), arguments.update)
    return 0


def command_confirm(characterise, cells, arguments):
    """Longer count runs from every start state at each divider's committed toggle rate and one step above, at every
    corner.

    With --schematic, the committed schematic netlists at the committed schematic toggle rate.
    """
    column = "toggle_schematic_ghz" if arguments.schematic else "toggle_max_ghz"
    failed = 0
    for cell in cells:
        table = characterise.read_table(Path("cells") / cell / (cell + ".csv"))
        for corner, row in zip(characterise.corners(), table):
            if row.get(column) is None:
                continue
            job = characterise.prepare(cell, corner, arguments.build, characterise.kit_root(),
                                       schematic=arguments.schematic)
            reference, results = characterise.confirm(job, row[column] * 1e9)
            for frequency, counts, runs in results:
                failed += (frequency == row[column] * 1e9) != counts
                shown = ["%s %s" % (label, "no ratio" if result is None else "ratio %g, swing %.4f V" % result)
                         for label, result in runs]
                print("%s %s %.2f GHz: %s; %s against %.4f V at %g GHz"
                      % (cell, corner.name, frequency / 1e9, "; ".join(shown),
                         "counts" if counts else "does not count", reference, characterise.WINDOW[0] / 1e9))
    return 1 if failed else 0


def command_datasheet(arguments):
    from . import characterise, datasheet

    cells = [path.stem for path in parameter_sets(arguments.cells)]
    try:
        written = datasheet.write(cells, arguments.build)
    except (characterise.CharacteriseError, ParamError, KeyError, OSError) as error:
        print("failed: %s" % error, file=sys.stderr)
        return 1
    publish(written, arguments.update)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flint-divider")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="build every view of the named cells")
    builder.add_argument("cells", nargs="*", help="cell names or parameter-set files (default: every cell)")
    builder.add_argument("--build", default="build", help="build folder")
    builder.add_argument("--update", action="store_true", help="copy the built views over the committed ones")
    builder.set_defaults(handler=command_build)
    study = commands.add_parser("headroom", help="write the headroom tables of the committed parameter sets")
    study.add_argument("--build", default="build", help="build folder")
    study.add_argument("--update", action="store_true", help="also write doc/headroom.rst")
    study.set_defaults(handler=command_headroom)
    char = commands.add_parser("char", help="measure the cells on their extracted netlists at every signed corner")
    char.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    char.add_argument("--build", default="build", help="build folder, holding extracted/ from signoff extract")
    char.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: one per core)")
    char.add_argument("--update", action="store_true", help="copy the tables over the committed ones")
    char.add_argument("--schematic", action="store_true",
                      help="measure the committed schematic netlists instead, into build/schematic")
    char.add_argument("--confirm", action="store_true",
                      help="check each committed toggle rate with longer runs at it and one step above")
    char.set_defaults(handler=command_char)
    sheet = commands.add_parser("datasheet", help="write the datasheets from the built views and measured tables")
    sheet.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    sheet.add_argument("--build", default="build", help="build folder")
    sheet.add_argument("--update", action="store_true", help="copy the datasheets over the committed ones")
    sheet.set_defaults(handler=command_datasheet)
    arguments = parser.parse_args(argv)
    return arguments.handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
