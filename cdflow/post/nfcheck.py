"""Post of the nfcheck bench: the noise figure of a matched 3 dB resistive pad
at 70 C, from the same noise set-up as the lna bench (source at 290 K,
noiseless termination).  Reads nf_noise.txt (`wrdata` of inoise_spectrum).
Prints nf_pad_db (mean over the sweep) and nf_pad_spread_db (max - min)."""

import numpy as np

from ..spice import read_wrdata
from .lna import nf_db
from . import parser, run_dir, emit, main_guard


def main():
    ap = parser(__doc__)
    args = ap.parse_args()
    d = run_dir(args)
    noise = read_wrdata(d / "nf_noise.txt", ncols=2)
    nf = nf_db(noise[:, 1])
    emit("nf_pad_db", float(np.mean(nf)))
    emit("nf_pad_spread_db", float(np.max(nf) - np.min(nf)))


if __name__ == "__main__":
    main_guard(main)
