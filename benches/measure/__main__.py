# Bench measurements

import argparse
import importlib
import sys
from pathlib import Path

from .waves import MeasureError

KINDS = sorted(path.stem for path in Path(__file__).parent.glob("[a-z]*.py") if path.stem != "waves")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in KINDS:
        print(f"measure: first argument must be one of {', '.join(KINDS)}", file=sys.stderr)
        return 2
    module = importlib.import_module(f".{argv[0]}", __package__)
    parser = argparse.ArgumentParser(prog=f"measure {argv[0]}")
    module.arguments(parser)
    options = parser.parse_args(argv[1:])
    try:
        figures = module.measure(options)
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
