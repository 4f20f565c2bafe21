# -----------------------------------------------------------------------------
# test_diff_stability_deck.py    differential stability deck against its generator
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_deck_is_current():
    written = subprocess.run([sys.executable, "scripts/diff_stability_deck.py"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout
    committed = (ROOT / "benches" / "diff" / "stability.sp").read_text()
    assert written == committed, \
        "run python3 scripts/diff_stability_deck.py > benches/diff/stability.sp"
