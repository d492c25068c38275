import pytest

from suisen import spice

NS = 1e-9


def reversal(ahead, back):
    return f"Error: time reversal ({ahead:.10g}->{back:.10g}) in Icarus Shim VPI!\n"


def test_relative_run_folder_is_made_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SUISEN_DIR", "build/loop/tt")
    folder = spice.workdir()
    assert folder.is_absolute()
    assert folder == tmp_path / "build/loop/tt"
    assert folder.is_dir()


def test_deck_in_a_relative_folder_finds_its_header(tmp_path, monkeypatch):
    # the make targets pass a relative folder, and ngspice runs inside it
    monkeypatch.chdir(tmp_path)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SUISEN_DIR", "build/relative")
    monkeypatch.setenv("SUISEN_CORNER", "tt")
    folder = spice.workdir()
    deck = "\n".join(["relative folder", f".include {spice.header(folder)}", "vsupply vdd 0 {vdd}",
                      "rload vdd 0 1k", spice.control(["op", "let i_load = -i(vsupply)", "print i_load"]), ".end"])
    found = spice.values(spice.run(deck + "\n", folder, "relative"))
    assert spice.need(found, "i_load")[0] == pytest.approx(1.2e-3, rel=1e-6)


def test_forward_step_is_named_as_such():
    with pytest.raises(spice.SimulationError, match="forward by 2.0 ps"):
        spice.reversals(reversal(10 * NS, 10.002 * NS))
    with pytest.raises(spice.SimulationError, match="back by 60.0 ps"):
        spice.reversals(reversal(10.06 * NS, 10 * NS))
