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


# ngspice's progress ("Reference value : t", carriage-return separated on stdout), which run() reads
# once a minute and strips from what it returns

def test_last_reference_reads_the_last_value():
    text = " Reference value :  3.64355e-08\r Reference value :  7.49215e-08\r"
    assert spice.last_reference(text) == pytest.approx(7.49215e-08, rel=1e-9)
    # in the other order the other value is the last one (and with the pipe's newlines)
    text = " Reference value :  7.49215e-08\n Reference value :  3.64355e-08\n"
    assert spice.last_reference(text) == pytest.approx(3.64355e-08, rel=1e-9)


def test_last_reference_none_without_progress_or_when_cut():
    assert spice.last_reference("") is None
    assert spice.last_reference("vpreset = 0.88\n") is None
    # the last value cut by the end of what has been read ("2.2" of "2.20015e-06"): not taken, the last
    # whole one is
    assert spice.last_reference(" Reference value :  2.19e-06\n Reference value :  2.2") == pytest.approx(2.19e-06, rel=1e-9)
    assert spice.last_reference(" Reference value :  2.2") is None
    # a whole value that is not a number
    assert spice.last_reference(" Reference value :  2.2x\n") is None


def test_tran_stop_reads_the_stop_time():
    assert spice.tran_stop("* deck\n.tran 8.0p 3065.000n 0 8.0p\n.end\n") == pytest.approx(3.065e-6, rel=1e-9)
    assert spice.tran_stop("  .TRAN 1p 2u\n") == pytest.approx(2e-6, rel=1e-9)
    assert spice.tran_stop(".op\n") is None
    assert spice.tran_stop(".tran 1p later\n") is None


def test_progress_is_stripped_and_figures_kept():
    out = "Circuit: x\n Reference value :  3.6e-08\r Reference value :  7.4e-08\rvpreset = 0.88348\nNo. of Data Rows : 5\n"
    kept = spice.REFVALUE.sub("", out)
    assert "Reference value" not in kept
    assert spice.values(kept)["vpreset"] == pytest.approx(0.88348, rel=1e-9)
    assert "No. of Data Rows : 5" in kept


def test_spiceinit_leaves_the_progress_on():
    assert "norefvalue" not in spice.SPICEINIT


def test_op_cosh_check_accepts_overflows_before_a_completed_stepping_only():
    from dilaro import spice
    ok = ("Note: Starting dynamic gmin stepping\nError: 6.5e+08 out of range for cosh\n    in line b.xv.xvb.bcg\n"
          "Note: Dynamic gmin stepping completed\nwake_f_ghz = 3.9\n")
    assert spice.op_cosh_check(ok, "deck") == 1
    assert spice.op_cosh_check("Note: Dynamic gmin stepping completed\n", "deck") == 0
    # one in the transient, after the operating point's completed stepping: refused
    with pytest.raises(spice.SimError, match="cosh"):
        spice.op_cosh_check(ok + "Error: -713.38 out of range for cosh\n", "deck")
    # no stepping completed at all (the operating point failed): refused
    with pytest.raises(spice.SimError, match="cosh"):
        spice.op_cosh_check("Error: 5.5e+10 out of range for cosh\nWarning: Dynamic gmin stepping failed\n"
                            "Note: Transient op started\n", "deck")


def test_seeded_header_sets_the_seed_and_mismatch_only_when_asked():
    from dilaro import spice
    corner = spice.corners()["tt"]
    plain = spice.seeded_header(corner, 3)
    assert plain.endswith(".option seed=3\n") and ".param MC_MM_SWITCH=0" in plain
    mm = spice.seeded_header(corner, 101, mismatch=True)
    assert ".param MC_MM_SWITCH=1" in mm and ".param MC_MM_SWITCH=0" not in mm and mm.endswith(".option seed=101\n")
