# -----------------------------------------------------------------------------
# noise_post.py    noise shares of each block
# -----------------------------------------------------------------------------

import re
import sys

import numpy as np

from embvga.waveforms import read_ascii_raw, run_post

# Device paths below the channel instance, first match wins
# The extracted core is flat and its devices are renumbered, so there its
# blocks are told apart no further than the core as a whole. A block that no
# device matches is left out rather than printed as silent.
BLOCKS = (
    ("m1_m2", r"xcore\.xpair\.xm"),
    ("r1_r2", r"xcore\.xpair\.xr[12][a-z]"),
    ("a1_a2", r"xcore\.xa[12]\."),
    ("a3_ri_rf", r"(xa3\.|xcore\.xpair\.xr[3-6][a-z])"),
    ("a4_rinv", r"(xa4\.|xcore\.xpair\.xr[78]\.)"),
    ("core", r"xcore\."),
    ("taps", r"xtaps\."),
    ("bias", r"xbias\."),
)

# Device totals only, not their partial sources
TOTAL = re.compile(r"^onoise[._](?:m\.(.*)\.msky130_\w+|r\.(.*)\.r(?:body|head)|(r(?!\w*_(?:thermal|1overf)$)\w+))$")


class NoiseError(ValueError):
    """A noise summary that does not add up or cannot be read."""


def shares(vectors, limit_pct=1.0, blocks=BLOCKS):
    """Input-referred noise of each block in nV/rtHz, from the per-device densities."""
    try:
        total = float(vectors["onoise_spectrum"][0])
        input_nv = float(vectors["input_nv"][0])
    except KeyError as missing:
        raise NoiseError(f"no vector {missing}") from None
    if not total > 0 or not input_nv > 0:
        raise NoiseError("the total noise is not positive")
    sums = {"other": 0.0}
    for name, values in vectors.items():
        match = TOTAL.match(name)
        if not match:
            continue
        path = next(group for group in match.groups() if group)
        block = next((block for block, pattern in blocks if re.search(pattern, path)), "other")
        sums[block] = sums.get(block, 0.0) + float(values[0])
    counted = sum(sums.values())
    if abs(counted - total) > limit_pct / 100 * total:
        raise NoiseError(f"the devices add to {counted:.4g} V2/Hz, the total is {total:.4g}")
    return {block: input_nv * np.sqrt(value / total) for block, value in sums.items()}


def main():
    return run_post("noise_post",
                    lambda folder: {f"share_{block}_nv": value
                                    for block, value in shares(read_ascii_raw(folder / "noise_devices.raw")).items()},
                    (NoiseError,))


if __name__ == "__main__":
    sys.exit(main())
