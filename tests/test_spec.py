import pytest

from cemgen import model, network, spec
from cemgen.boolean import fmt
from helpers import CELLS, ROOT, case


# BROKEN SPECS: file, key, words of what was expected
BROKEN = [
    ("bad_garbled_pull_down.toml", "stage[0].pull_down", ['"A&(B"', "position 5"]),
    ("bad_missing_pull_down.toml", "stage[0].pull_down", ["missing"]),
    ("bad_garbled_function.toml", "function.Y", ['"!(A&B"', "position 6"]),
    ("bad_missing_function.toml", "function.Y", ["missing"]),
    ("bad_garbled_toml.toml", "inputs", ["valid TOML"]),
    ("no_such_cell.toml", "file", ["readable cell spec"]),
    ("bad_nokit.toml", "kit", ['"ihp-sg13g2"', "nokit"]),
    ("bad_missing_kit.toml", "kit", ["missing"]),
    ("bad_type_wn_ref.toml", "sizing.wn_ref", ["positive number"]),
    ("bad_negative_wp_ref.toml", "sizing.wp_ref", ["positive number"]),
    ("bad_type_inputs.toml", "inputs", ["list of names"]),
    ("bad_unknown_key.toml", "abot", ["unknown key"]),
    ("bad_unknown_stage_key.toml", "stage[0].colour", ["unknown key"]),
    ("bad_half.toml", "stage[0].half", ['"lower" or "upper"']),
    ("bad_unknown_input.toml", "stage[0].pull_down", ["cell input or another stage's output", "C"]),
    ("bad_output_no_stage.toml", "outputs[0]", ["[[stage]]", "Y"]),
    ("bad_duplicate_stage.toml", "stage[1].out", ["one stage per net"]),
    ("bad_order.toml", "stage[0].order[0]", ["input of this stage"]),
]


@pytest.mark.parametrize("name, key, words", BROKEN)
def test_broken_spec(name, key, words):
    with pytest.raises(spec.SpecError) as e:
        spec.load(case(name))
    msg = str(e.value)
    assert e.value.key == key
    assert name in msg and f": {key}: " in msg
    for w in words:
        assert w in msg


def test_missing_file_is_not_written():
    assert not case("no_such_cell.toml").exists()


def test_real_cells_load():
    names = {spec.load(p).name for p in CELLS}
    assert names == {"cem_a22oi_rd_1", "cem_wdrv_2", "cem_wlbuf_4"}


def test_a22oi_fields():
    s = spec.load(ROOT / "cells" / "cem_a22oi_rd_1.toml")
    assert s.kit == "ihp-sg13g2"
    assert s.inputs == ["A1", "A2", "B1", "B2"] and s.outputs == ["Y"]
    assert fmt(s.function["Y"]) == "!(A1&A2 | B1&B2)"
    assert s.reference == "sg13g2_a22oi_1"
    st = s.stages[0]
    assert (st.out, st.kind, st.half, st.order, st.drive) == ("Y", model.COMPLEMENTARY, "lower", ["A1", "B1"], None)
    assert (s.sizing.wn_ref, s.sizing.wp_ref, s.sizing.drive, s.sizing.shrink) == (0.45, 0.56, 1.0, {})
    assert s.layout == {} and s.source == "cells/cem_a22oi_rd_1.toml"


def test_inner_nets():
    s = spec.load(ROOT / "cells" / "cem_wdrv_2.toml")
    assert s.inner() == ["A_N"]
    assert [x.drive for x in s.stages] == [0.85, None]


def test_layout_table_kept(tmp_path):
    text = case("nand2.toml").read_text() + '\n[layout]\ncolumns = ["A", "B"]\n'
    p = tmp_path / "nand2_layout.toml"
    p.write_text(text)
    assert spec.load(p).layout == {"columns": ["A", "B"]}


# LATER KINDS: parsed now, built later
@pytest.mark.parametrize("name, key, kind", [
    ("tristate.toml", "stage[1]", model.TRISTATE),
    ("pass.toml", "stage[1]", model.PASS),
    ("latch.toml", "stage[0]", model.STORAGE),
])
def test_later_kinds_parse_then_builder_refuses(name, key, kind):
    s = spec.load(case(name))
    st = next(x for x in s.stages if x.key == key)
    assert st.kind == kind
    with pytest.raises(network.NetworkError) as e:
        network.build(s)
    assert e.value.key == key and "not supported yet" in str(e.value) and name in str(e.value)


def test_later_kinds_fields():
    t = spec.load(case("tristate.toml")).stages[1]
    assert fmt(t.pull_up) == "!RE_N&!A" and fmt(t.float_when) == "!RE"
    assert t.inputs() == ["RE", "A", "RE_N"]
    p = spec.load(case("pass.toml")).stages[1]
    assert p.passgate == {"from": "D", "on": "WE", "on_n": "WE_N"}
    q = spec.load(case("latch.toml")).stages[0]
    assert q.latch == {"q": "Q", "data": "D", "enable": "WE"}
