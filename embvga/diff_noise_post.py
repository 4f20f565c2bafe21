# -----------------------------------------------------------------------------
# diff_noise_post.py    noise shares of the differential noise bench
# -----------------------------------------------------------------------------

import sys

from embvga.noise_post import NoiseError, shares
from embvga.waveforms import read_ascii_raw, run_post

# Device paths below the channel instance, first match wins
BLOCKS = (
    ("quad", r"xcore\.xquad\.xm[a-d]\d+$"),
    ("r", r"xcore\.xquad\.xr[ab]\d+$"),
    ("cmfb", r"xcore\.xamp\.x(?:rs\d+|es|er|etail|mr|mc)$"),
    ("opamp", r"xcore\.xamp\."),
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
