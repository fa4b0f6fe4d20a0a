"""Bench posts."""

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
    """Run a post; a refused input ends it with an error and exit 2, never a zero or a pass."""
    try:
        fn()
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(2)
