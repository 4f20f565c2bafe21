# -----------------------------------------------------------------------------
# test_settle_deck.py    settle decks against their generator
# -----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("options, deck", (((), "benches/settle.sp"),
                                           (("--differential",), "benches/diff/settle.sp")))
def test_committed_deck_is_current(options, deck):
    written = subprocess.run([sys.executable, "scripts/settle_deck.py", *options], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout
    assert written == (ROOT / deck).read_text(), f"run python3 scripts/settle_deck.py {' '.join(options)} > {deck}"


def pwl_levels(text, name):
    """Levels of one source's pwl, in order."""
    match = re.search(rf"^{name}\s+\S+\s+0\s+pwl\((.*?)\)", text, re.S | re.M)
    words = match.group(1).replace("\n+", " ").split()
    return [float(word) for word in words[1::2]]


def test_differential_pins_move_in_antiphase():
    text = (ROOT / "benches/diff/settle.sp").read_text()
    plus = pwl_levels(text, "vsrcp")
    minus = pwl_levels(text, "vsrcn")
    assert len(plus) == len(minus) > 20
    for high, low in zip(plus, minus):
        assert high + low == pytest.approx(1.0)
        assert abs(high - low) == pytest.approx(0.05)
