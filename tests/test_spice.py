"""The run folder: signoff's header and netlist are used as given, never replaced or lost."""

import pytest

from dilaro import spice


def test_prepare_keeps_signoffs_files_in_its_own_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* signoff header\n")
    (tmp_path / "cells.spice").write_text("* signoff cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    spice.prepare(tmp_path)
    assert (tmp_path / "header.spice").read_text() == "* signoff header\n"
    assert (tmp_path / "cells.spice").read_text() == "* signoff cells\n"
    sub = spice.prepare(tmp_path / "band00")          # a sub-run links to the same files
    assert (sub / "cells.spice").read_text() == "* signoff cells\n"
    assert (sub / "cells.spice").resolve() == (tmp_path / "cells.spice").resolve()


def test_prepare_fails_on_a_missing_signoff_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nothing.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimError):
        spice.prepare(tmp_path / "run")


def test_prepare_by_hand_writes_the_corner_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    spice.prepare(tmp_path, spice.corners()["slow"])
    header = (tmp_path / "header.spice").read_text()
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp 105" in header and ".param vdd=1.71" in header
    assert "dilaro_vco" in (tmp_path / "cells.spice").read_text()
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(spice.SimError):
        spice.corner_from_env()
