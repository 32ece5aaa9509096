"""The match bench's reading of its header (benches/match.py mismatch_state): on, off, and a header
that says neither, which must fail."""
import importlib.util
from pathlib import Path

import pytest

from dilaro.blocks import BlockError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("match_bench", ROOT / "benches" / "match.py")
match = importlib.util.module_from_spec(spec)
spec.loader.exec_module(match)


def test_mismatch_on_and_off():
    assert match.mismatch_state("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n") == "on"
    assert match.mismatch_state(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n") == "off"


def test_the_last_setting_counts():
    assert match.mismatch_state(".param MC_MM_SWITCH=0\n.param mc_mm_switch=1\n") == "on"
    assert match.mismatch_state(".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n") == "off"


@pytest.mark.parametrize("header", ["* nothing\n", ".param MC_PR_SWITCH=1\n", ".param MC_MM_SWITCH=2\n",
                                    ".param MC_MM_SWITCH=x\n"])
def test_a_header_that_does_not_say_fails(header):
    with pytest.raises(BlockError):
        match.mismatch_state(header)
