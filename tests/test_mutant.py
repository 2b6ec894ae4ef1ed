import json
import re

import pytest

from cemgen import liberty
from cemgen.channel import GFULL, Channel, Pad, Term, route
from cemgen.char.second import SecondError, spice_number
from cemgen.layout import TRACKS
from helpers import case


# SPICE NUMBERS: cemgen.char.second

def test_spice_number_suffixes():
    where = "x.spice: line 3"
    assert spice_number("2k", where) == 2000.0
    assert spice_number("1.5K", where) == 1500.0
    # SPICE reads M as milli; mega is MEG
    for word, want in [("3t", 3e12), ("3G", 3e9), ("2meg", 2e6), ("2MEG", 2e6), ("4m", 4e-3), ("4M", 4e-3),
                       ("0.5u", 0.5e-6), ("7n", 7e-9), ("1.2p", 1.2e-12), ("0.35f", 0.35e-15), (".5k", 500.0),
                       ("-2k", -2000.0), ("1e-6", 1e-6), ("2e3k", 2e6), ("42", 42.0)]:
        assert spice_number(word, where) == pytest.approx(want, rel=1e-12), word
    for word in ["two", "k2", "1.2.3", "1e", "2 k", ""]:
        with pytest.raises(SecondError, match=re.escape(f"{where}: {word!r} is not a number")):
            spice_number(word, where)


# LIBERTY CHECKS: a constraint without tables

def test_liberty_constraint_without_tables(tmp_path, capsys):
    def write(drop):
        top = json.loads(case("char_small.json").read_text())
        x = top["cells"][1]["constraints"][0]          # cem_lat2rd_1 D0 setup_falling
        for key in drop:
            del x[key]
        src = tmp_path / f"no_{'_'.join(drop)}.json"
        src.write_text(json.dumps(top, indent=1))
        return src

    src = write(["rise_constraint", "fall_constraint"])
    out = tmp_path / "bad.lib"
    assert liberty.main([str(src), "-o", str(out)]) == 1
    err = capsys.readouterr().err
    assert (f"{src.name}: cells[1].constraints[0].rise_constraint: missing; a constraint needs one or both "
            f"of rise_constraint, fall_constraint") in err, err
    assert not out.exists()
    # one table is enough
    for key in ("rise_constraint", "fall_constraint"):
        assert liberty.main([str(write([key])), "-o", str(tmp_path / f"{key}.lib")]) == 0


# CHANNEL: the span of a lone segment

def test_channel_lone_span_beside_fixed_metal1():
    # Metal1 at column 5 leaves column 4 free, so the trunk ends at 3 and the pad hangs there
    ch = Channel("t", [TRACKS[0]], 0, 16, [Term("G", 4, GFULL)], {(5, 0): "B"}, [], [])
    r = route(ch)
    assert r is not None
    assert r.segs == [("G", 1, 3, 0)]
    assert r.pads == [Pad("G", 4, 3, 0)]
    assert r.bars == [] and r.stubs == []
