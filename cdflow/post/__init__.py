"""Post-processing of the benches.  Each module reads what its deck wrote in
$SIGNOFF_DIR (or --dir) and prints its figures as `name = value`.  A missing
file, an unparsed line or a figure that cannot be formed ends the run with an
error and a non-zero exit: it is never a zero or a pass."""

import argparse
import math
import os
import sys
from pathlib import Path

from .. import FlowError


def run_dir(args):
    d = args.dir or os.environ.get("SIGNOFF_DIR")
    if not d:
        raise FlowError("no run folder: give --dir or set SIGNOFF_DIR")
    p = Path(d)
    if not p.is_dir():
        raise FlowError(f"{p}: no such folder")
    return p


def parser(description):
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    return ap


def emit(name, value, fmt=".6g"):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise FlowError(f"figure {name} could not be formed ({value})")
    print(f"{name} = {value:{fmt}}")


def main_guard(fn):
    try:
        fn()
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(2)
