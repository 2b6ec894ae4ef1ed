from pathlib import Path

import pytest

from cemgen import magic

CASES = Path(__file__).parent / "cases" / "magic"


def run(name, tmp_path):
    return magic.run(CASES / f"{name}.tcl", tmp_path, name)


def test_good_script_passes(tmp_path):
    text = run("good", tmp_path)
    assert (tmp_path / "good.mag").exists() and "CEMGEN SAVED good" in text


@pytest.mark.parametrize("name, why", [
    ("tcl_error", "invalid command"),
    ("unknown_layer", "Unrecognized layer"),
    ("writes_nothing", "not written"),
    ("no_marker", "closing marker"),
])
def test_bad_script_fails(tmp_path, name, why):
    with pytest.raises(magic.MagicError, match=why):
        run(name, tmp_path)


def test_stale_mag_is_not_taken(tmp_path):
    stale = tmp_path / "writes_nothing.mag"
    stale.write_text("magic\ntech ihp-sg13g2\n<< end >>\n")
    with pytest.raises(magic.MagicError, match="not written"):
        run("writes_nothing", tmp_path)
    assert not stale.exists()


def test_missing_script_fails(tmp_path):
    with pytest.raises(magic.MagicError):
        magic.run(tmp_path / "absent.tcl", tmp_path, "absent")


def test_drc_count_line():
    assert magic.drc_count("x\nCEMGEN DRC 3\n") == 3
    assert magic.drc_count("nothing here") is None


def test_no_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        run("good", tmp_path)


def test_pdk_root_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="missing"):
        run("good", tmp_path)
