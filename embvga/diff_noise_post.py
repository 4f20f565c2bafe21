# -----------------------------------------------------------------------------
# diff_noise_post.py    noise shares of the differential noise bench
# -----------------------------------------------------------------------------

import sys

from embvga.noise_post import NoiseError, shares
from embvga.waveforms import read_ascii_raw, run_post

# Device paths below the channel instance, first match wins. A drawn core's
# flat netlist joins the levels with _ (xcore.xquad_xma1), its schematic with
# a dot.
BLOCKS = (
    ("quad", r"xcore\.xquad[._]xm[a-d]\d+$"),
    ("r", r"xcore\.xquad[._]xr[ab]\d+$"),
    ("cmfb", r"xcore\.xcmfb[._]"),
    ("opamp", r"xcore\.xamp[._]"),
    ("core", r"xcore\."),
    ("taps", r"xtaps\."),
    ("bias", r"xbias\."),
)


def main():
    return run_post("diff_noise_post",
                    lambda folder: {f"share_{block}_nv": value
                                    for block, value in shares(read_ascii_raw(folder / "noise_devices.raw"),
                                                               blocks=BLOCKS).items()},
                    (NoiseError,))


if __name__ == "__main__":
    sys.exit(main())
