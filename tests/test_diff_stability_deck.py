# -----------------------------------------------------------------------------
# test_diff_stability_deck.py    differential stability deck against its generator
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("options, deck", [([], "stability.sp"), (["--stage1"], "stage1.sp")])
def test_committed_deck_is_current(options, deck):
    written = subprocess.run([sys.executable, "scripts/diff_stability_deck.py", *options], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout
    committed = (ROOT / "benches" / "diff" / deck).read_text()
    assert written == committed, \
        f"run python3 scripts/diff_stability_deck.py {' '.join(options)} > benches/diff/{deck}"
