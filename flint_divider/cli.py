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
    arguments = parser.parse_args(argv)
    return arguments.handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
