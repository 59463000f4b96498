#!/usr/bin/env python3
"""Writes model/thermo_model_corners.svh from the model bench's parameter sets, one for each corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import RecordError, corners_header, read_parameters  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sets", nargs="+", help="CORNER=path/to/model_params.txt")
    parser.add_argument("--source", required=True, help="the runs that made the sets, for the file's header")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    sets = {}
    try:
        for item in args.sets:
            corner, _, path = item.partition("=")
            if not corner or not path:
                raise RecordError(f"{item}: give CORNER=PATH")
            sets[corner] = read_parameters(path)
    except RecordError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    if "tt" not in sets:
        print("params: the typical set is the model's default and must be given", file=sys.stderr)
        return 1
    Path(args.out).write_text(corners_header(sets, args.source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
