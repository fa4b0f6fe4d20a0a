"""Post of the nfcheck bench."""

import numpy as np

from ..spice import read_wrdata
from .lna import nf_db
from . import parser, run_dir, emit, main_guard


def main():
    """Print nf_pad_db (the mean over the sweep) and nf_pad_spread_db (max - min).
    """
    ap = parser(__doc__)
    args = ap.parse_args()
    d = run_dir(args)
    noise = read_wrdata(d / "nf_noise.txt", ncols=2)
    nf = nf_db(noise[:, 1])
    emit("nf_pad_db", float(np.mean(nf)))
    emit("nf_pad_spread_db", float(np.max(nf) - np.min(nf)))


if __name__ == "__main__":
    main_guard(main)
