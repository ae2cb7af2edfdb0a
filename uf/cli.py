"""Shared command line of the view generators."""
import sys


def run(tool, build, errors, argv):
    """Call build(cell, out=...) and report. `errors` are the exceptions that mean a bad input."""
    if len(argv) not in (1, 2):
        print(f"usage: python -m uf.{tool} CELL [OUT]", file=sys.stderr)
        return 2
    try:
        out = build(argv[0], out=argv[1] if len(argv) == 2 else None)
    except errors as err:
        print(f"uf.{tool}: {err}", file=sys.stderr)
        return 1
    print(f"uf.{tool}: wrote {out}")
    return 0
