"""The band-hold bench's own reading of its decks' lines (benches/bandtemp.py)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("bandtemp", ROOT / "benches" / "bandtemp.py")
bandtemp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bandtemp)

from dilaro import bandhold       # noqa: E402

VCO = (CASES / "bandtemp_vco_hold.log").read_text()
CP = (CASES / "bandtemp_cp_range.log").read_text()
POINTS = [(8, None), (5, 0.4)]


def test_parse_vco_reads_the_points_in_order():
    vpre, recs = bandtemp.parse_vco(VCO, POINTS)
    assert vpre == pytest.approx(0.883283, rel=1e-9)
    assert [round(r["code"]) for r in recs] == [8, 5]
    assert recs[0]["f_hz"] == pytest.approx(3.94134e9, rel=1e-9)
    assert recs[1]["vctrl"] == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("text, points", [
    (VCO, [(5, 0.4), (8, None)]),                                      # swapped order: codes differ
    (VCO, POINTS[:1]),                                                 # a line too many
    (VCO.replace("VCO_HOLD_BIAS vpreset=0.883283\n", ""), POINTS),     # no vpreset
    (VCO.replace("f_hz=4.01E+09", "f_hz=x"), POINTS),                  # garbled
    (VCO.replace("growth=0.9995", "growth=1.03"), POINTS),             # not settled
    (VCO.replace("vctrl=0.4 ", "vctrl=0.5 "), POINTS),                 # not the voltage asked
    (VCO.replace("f_hz=4.01E+09", "f_hz=0"), POINTS),                  # no oscillation
])
def test_parse_vco_refuses(text, points):
    with pytest.raises(bandtemp.BenchError):
        bandtemp.parse_vco(text, points)


def test_parse_cp_and_the_range_known_answer():
    table = bandtemp.parse_cp(CP)
    v = table["track"][0]
    assert v == [0.1, 0.5, 0.9, 1.3, 1.7]
    currents = [table[g][k] for g in ("track", "acq") for k in (1, 2)]
    r = bandhold.matched_range(v, currents, 0.9, 0.10)
    # the tracking up current halves from 0.5 to 0.1 V (10 % at 0.42 V) and at 1.7 V (10 % at 1.38 V)
    assert r.lo == pytest.approx(0.42, rel=1e-9)
    assert r.hi == pytest.approx(1.38, rel=1e-9)


@pytest.mark.parametrize("text", [
    CP.replace("gear=acq mode=dn v=1.7", "gear=acq mode=dn v=1.8"),    # sweeps on other voltages
    "\n".join(l for l in CP.splitlines() if "gear=acq" not in l),      # a gear missing
    CP.replace("i=0.0016", "i=abc", 1),                                # garbled
])
def test_parse_cp_refuses(text):
    with pytest.raises(bandtemp.BenchError):
        bandtemp.parse_cp(text)


def test_vco_deck_fills_the_lists_with_the_sentinel():
    text = bandtemp.vco_deck([(8, None), (5, 0.4)])
    assert "compose pcode values 8 5 99" in text
    assert "compose pvc values 0.9 0.4 0" in text
    assert "compose pvp values 1 0 0" in text
    with pytest.raises(bandtemp.BenchError):
        bandtemp.vco_deck([])
    with pytest.raises(bandtemp.BenchError):
        bandtemp.vco_deck([(5, -0.1)])
