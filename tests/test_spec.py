import pytest

from cemgen import model, network, spec
from cemgen.boolean import fmt
from helpers import CELLS, ROOT, case, variant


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
    ("bad_half.toml", "stage[0].half", ['"lower", "upper" or "both"']),
    ("bad_unknown_input.toml", "stage[0].pull_down", ["cell input or another stage's output", "C"]),
    ("lt_bad_output_no_stage.toml", "outputs[0]", ["[[stage]]", "Y"]),
    # its stage drives W, which SPICE reserves (an instance's width) in any case
    ("bad_output_no_stage.toml", "stage[0].out", ["SPICE", "W"]),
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
    assert names == {"cem_a22oi_rd_1", "cem_lat2_1", "cem_lat2rd_1", "cem_wdrv_2", "cem_wlbuf_4"}
    assert [s.name for s in spec.load_all(CELLS)] == [p.stem for p in CELLS]


def test_a22oi_fields():
    s = spec.load(ROOT / "cells" / "cem_a22oi_rd_1.toml")
    assert s.kit == "ihp-sg13g2"
    assert s.inputs == ["A1", "A2", "B1", "B2"] and s.outputs == ["Y"]
    assert fmt(s.function["Y"]) == "!(A1&A2 | B1&B2)"
    assert s.reference == "sg13g2_a22oi_1"
    st = s.stages[0]
    assert (st.out, st.kind, st.half, st.order, st.drive) == ("Y", model.COMPLEMENTARY, "lower", ["A1", "B1"], None)
    assert (s.sizing.wn_ref, s.sizing.wp_ref, s.sizing.drive) == (0.37, 0.56, 1.0)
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


# STAGE KINDS
@pytest.mark.parametrize("name, key, kind", [
    ("tristate.toml", "stage[1]", model.TRISTATE),
    ("pass.toml", "stage[1]", model.PASS),
    ("pass.toml", "stage[2]", model.PASS),
    ("latch.toml", "stage[2]", model.TRISTATE),
    ("latch.toml", "stage[3]", model.COMPLEMENTARY),
])
def test_stage_kinds(name, key, kind):
    st = next(x for x in spec.load(case(name)).stages if x.key == key)
    assert st.kind == kind


def test_stage_kind_fields():
    t = spec.load(case("tristate.toml")).stages[1]
    assert fmt(t.pull_up) == "!RE_N&!A" and fmt(t.float_when) == "!RE"
    assert t.inputs() == ["RE", "A", "RE_N"] and not t.keeper
    p = spec.load(case("pass.toml")).stages[1]
    assert p.passgate == {"from": "A", "on": "S_N", "on_n": "S"}
    assert p.inputs() == ["A", "S_N", "S"]
    k = spec.load(case("latch.toml")).stages[2]
    assert k.keeper and k.order == ["WE_N", "WE"]


def test_latch_in_function():
    s = spec.load(case("latch.toml"))
    assert s.latches == [model.Latch(q="Q", data="D", enable="WE")]
    assert s.function == {} and s.three_state == {} and s.qs() == ["Q"]
    assert s.inner() == ["WE_N", "X"]


def test_three_state_in_function():
    s = spec.load(case("tristate.toml"))
    assert fmt(s.function["Z"]) == "!A" and fmt(s.three_state["Z"]) == "!RE"


def test_real_latch_cells():
    a = spec.load(ROOT / "cells" / "cem_lat2_1.toml")
    assert [x.q for x in a.latches] == ["Q0", "Q1"] and a.function == {} and a.three_state == {}
    assert [s.out for s in a.stages if s.keeper] == ["X0", "X1"]
    b = spec.load(ROOT / "cells" / "cem_lat2rd_1.toml")
    assert b.latches == [model.Latch("Q0", "D0", "WE"), model.Latch("Q1", "D1", "WE")]
    assert {o: fmt(e) for o, e in b.function.items()} == {"RBL0": "Q0", "RBL1": "Q1"}
    assert {o: fmt(e) for o, e in b.three_state.items()} == {"RBL0": "!RE", "RBL1": "!RE"}
    assert b.inner() == ["WE_N", "RE_N0", "RE_N1", "X0", "Q0", "X1", "Q1"]


# NAMES: case, rails and reserved words
STAGE_Y = '\n[[stage]]\nout = "{}"\npull_down = "A"\nhalf = "upper"\n'


@pytest.mark.parametrize("edits, key", [
    ({'inputs = ["A", "B"]': 'inputs = ["A", "B", "a"]'}, "inputs[2]"),
    ({'outputs = ["Y"]': 'outputs = ["Y", "b"]', 'function.Y = "!(A&B)"': 'function.Y = "!(A&B)"\nfunction.b = "!A"',
      'drive = 1\n': 'drive = 1\n' + STAGE_Y.format("b")}, "outputs[1]"),
    ({'drive = 1\n': 'drive = 1\n' + STAGE_Y.format("y")}, "stage[1].out"),
    ({'inputs = ["A", "B"]': 'inputs = ["A", "B", "vdd"]'}, "inputs[2]"),
    ({'inputs = ["A", "B"]': 'inputs = ["A", "B", "Vss"]'}, "inputs[2]"),
    ({'drive = 1\n': 'drive = 1\n' + STAGE_Y.format("vDD")}, "stage[1].out"),
])
def test_names_apart_in_case_and_from_rails(tmp_path, edits, key):
    p = variant(tmp_path, "nand2.toml", "t_nand2", edits)
    with pytest.raises(spec.SpecError) as e:
        spec.load(p)
    assert e.value.key == key and str(p) in str(e.value)


RESERVED = ["module", "input", "output", "wire", "reg", "assign", "begin", "end", "always", "endmodule", "logic",
            "bool", "ends", "subckt", "model", "param", "params", "include", "lib", "w", "l", "gnd", "GND", "End", "W"]


@pytest.mark.parametrize("word", RESERVED)
def test_reserved_names_refused(tmp_path, word):
    p = variant(tmp_path, "nand2.toml", "t_nand2", {'inputs = ["A", "B"]': f'inputs = ["A", "B", "{word}"]'})
    with pytest.raises(spec.SpecError) as e:
        spec.load(p)
    assert e.value.key == "inputs[2]" and word in str(e.value)


def test_reserved_cell_name_refused(tmp_path):
    p = variant(tmp_path, "nand2.toml", "module", {'name = "t_nand2"': 'name = "module"'})
    with pytest.raises(spec.SpecError) as e:
        spec.load(p)
    assert e.value.key == "name"


@pytest.mark.parametrize("word", ["Module", "Wire", "Reg", "width", "ll"])
def test_near_reserved_names_taken(tmp_path, word):
    # Verilog keywords are lower case only; the SPICE words are whole words
    p = variant(tmp_path, "nand2.toml", "t_nand2", {'inputs = ["A", "B"]': f'inputs = ["A", "B", "{word}"]'})
    assert spec.load(p).inputs == ["A", "B", word]


# NUMBERS: inf and nan


@pytest.mark.parametrize("edits, key", [
    ({"wn_ref = 0.5": "wn_ref = inf"}, "sizing.wn_ref"),
    ({"wp_ref = 0.7": "wp_ref = nan"}, "sizing.wp_ref"),
    ({"drive = 1": "drive = +inf"}, "sizing.drive"),
    ({'half = "lower"': 'half = "lower"\ndrive = inf'}, "stage[0].drive"),
    ({"drive = 1": "drive = 1\nshrink = { MN0 = nan }"}, "sizing.shrink.MN0"),
])
def test_inf_nan_refused(tmp_path, edits, key):
    p = variant(tmp_path, "nand2.toml", "t_nand2", edits)
    with pytest.raises(spec.SpecError) as e:
        spec.load(p)
    assert e.value.key == key and "finite" in str(e.value)


# SEVERAL SPECS: one name each, equal to the file's stem


def test_load_all_one_name_twice(tmp_path):
    (tmp_path / "b").mkdir()
    a = variant(tmp_path, "nand2.toml", "t_nand2", {})
    b = variant(tmp_path / "b", "nand2.toml", "t_nand2", {})
    with pytest.raises(spec.SpecError) as e:
        spec.load_all([a, b])
    assert e.value.key == "name" and str(b) in str(e.value) and str(a) in str(e.value)


def test_load_all_name_is_stem(tmp_path):
    p = variant(tmp_path, "nand2.toml", "nand2", {})
    with pytest.raises(spec.SpecError) as e:
        spec.load_all([p])
    assert e.value.key == "name" and '"nand2"' in str(e.value) and "t_nand2" in str(e.value)


def test_load_all_in_order(tmp_path):
    a = variant(tmp_path, "nor2.toml", "t_nor2", {})
    b = variant(tmp_path, "nand2.toml", "t_nand2", {})
    assert [s.name for s in spec.load_all([a, b])] == ["t_nor2", "t_nand2"]


# LATCHES, THREE-STATE AND STAGE KINDS: file, edits, key, words of what was expected
LAT2 = ROOT / "cells" / "cem_lat2_1.toml"
LAT2RD = ROOT / "cells" / "cem_lat2rd_1.toml"
TWO_LATCHES = 'latch = [{ q = "Q0", data = "D0", enable = "WE" },\n         { q = "Q1", data = "D1", enable = "WE" }]'
KEEPER0 = 'pull_down = "WE_N & Q0"\npull_up = "!WE & !Q0"'
BROKEN_FUNCTION = [
    (LAT2, {'enable = "WE" }]': 'enable = "WE_N" }]'}, "function.latch[1].enable", ["cell input", "WE_N"]),
    (LAT2, {'data = "D0"': 'data = "X0"'}, "function.latch[0].data", ["cell input", "X0"]),
    (LAT2, {'q = "Q0"': 'q = "D0"'}, "function.latch[0].q", ["cell input"]),
    (LAT2, {'q = "Q1"': 'q = "Q0"'}, "function.latch[1].q", ["once", "function.latch[0]"]),
    (LAT2RD, {'q = "Q1"': 'q = "QX"', 'RBL1 = "Q1"': 'RBL1 = "QX"'}, "function.latch[1].q", ["no [[stage]] drives QX"]),
    (LAT2RD, {'q = "Q1"': 'q = "x1"', 'RBL1 = "Q1"': 'RBL1 = "x1"'}, "function.latch[1].q",
     ["differ in more than case", "X1"]),
    (LAT2, {'q = "Q1", data = "D1", enable = "WE" }': 'q = "Q1", data = "D1", enable = "WE", colour = "red" }'},
     "function.latch[1].colour", ["unknown key"]),
    (LAT2, {TWO_LATCHES: 'latch = { q = "Q0", data = "D0", enable = "WE" }'}, "function.latch", ["array of tables"]),
    (LAT2, {TWO_LATCHES: TWO_LATCHES + '\nQ0 = "D0"'}, "function.Q0", ["no expression", "function.latch[0]"]),
    (LAT2, {TWO_LATCHES: 'latch = [{ q = "Q0", data = "D0", enable = "WE" }]'}, "function.Q1",
     ["missing", "function.latch"]),
    (LAT2, {TWO_LATCHES: TWO_LATCHES + '\nthree_state = { Q0 = "!WE" }'}, "function.three_state.Q0", ["latch q"]),
    (LAT2RD, {'three_state = { RBL0 = "!RE", RBL1 = "!RE" }': 'three_state = { RBL0 = "!RE", RBL2 = "!RE" }'},
     "function.three_state.RBL2", ["output"]),
    (LAT2RD, {'three_state = { RBL0 = "!RE", RBL1 = "!RE" }': 'three_state = { RBL0 = "!RE", RBL1 = "!X1" }'},
     "function.three_state.RBL1", ["cell inputs and latch q names", "X1"]),
    (LAT2RD, {'three_state = { RBL0 = "!RE", RBL1 = "!RE" }': 'three_state = "!RE"'}, "function.three_state",
     ["table"]),
    (LAT2RD, {'RBL1 = "Q1"': 'RBL1 = "X1"'}, "function.RBL1", ["cell inputs and latch q names", "X1"]),
    (LAT2RD, {'outputs = ["RBL0", "RBL1"]': 'outputs = ["RBL0", "latch"]'}, "outputs[1]", ["keys of [function]"]),
    (LAT2RD, {'outputs = ["RBL0", "RBL1"]': 'outputs = ["RBL0", "three_state"]'}, "outputs[1]",
     ["keys of [function]"]),
    (LAT2, {KEEPER0: 'pull_down = "WE_N & Q0"\npull_up = "!WE & Q0"'}, "stage[2].pull_up",
     ["complemented names", "!WE&Q0"]),
    (LAT2, {KEEPER0: 'pull_down = "WE_N & Q0"\npull_up = "!(WE | Q0)"'}, "stage[2].pull_up", ["complemented names"]),
    (LAT2, {KEEPER0: 'pull_down = "WE_N & !Q0"\npull_up = "!WE & !Q0"'}, "stage[2].pull_down", ["'!'"]),
    (LAT2, {"keeper = true\nhalf = \"lower\"": "keeper = 1\nhalf = \"lower\""}, "stage[2].keeper", ["true or false"]),
    (LAT2, {'float_when = "!WE"\norder = ["WE", "WE_N"]         #': 'float_when = "!WE_N"\norder = ["WE", "WE_N"]  #'},
     "stage[1].float_when", ["cell inputs", "WE_N"]),
    (LAT2, {KEEPER0 + '\nfloat_when = "WE"': 'pull_down = "WE_N & Q0"'}, "stage[2].out", ["one stage per net"]),
    (LAT2, {KEEPER0: 'pull_up = "!WE & !Q0"'}, "stage[2].pull_down", ["missing", "pull_up"]),
    (LAT2, {KEEPER0: 'pass = { from = "Q0", on = "WE_N", on_n = "WE" }\npull_down = "WE_N"'}, "stage[2].pass",
     ["not both"]),
    (LAT2, {KEEPER0: 'pull_down = "WE_N & Q0"'}, "stage[2].float_when", ["beside pull_up or pass"]),
]


@pytest.mark.parametrize("base, edits, key, words", BROKEN_FUNCTION)
def test_broken_function_and_stage(tmp_path, base, edits, key, words):
    p = variant(tmp_path, base, base.stem, edits)
    with pytest.raises(spec.SpecError) as e:
        spec.load(p)
    msg = str(e.value)
    assert e.value.key == key and f"{p}: {key}: " in msg
    for w in words:
        assert w in msg


def test_stage_latch_refused():
    with pytest.raises(spec.SpecError) as e:
        spec.load(case("lt_bad_stage_latch.toml"))
    assert e.value.key == "stage[0].latch" and "belong in [function]" in str(e.value)


def test_two_kinds_on_one_net(tmp_path):
    # tri-state beside pass is taken, in either order; complementary beside either is not
    ks = 'out = "X0"\n' + KEEPER0 + '\nfloat_when = "WE"'
    tg = 'out = "X0"\npass = { from = "D0", on = "WE_N", on_n = "WE" }\nfloat_when = "WE"'
    assert spec.load(variant(tmp_path, LAT2, "cem_lat2_1", {ks: tg})).stages[2].kind == model.PASS
    first = variant(tmp_path, LAT2, "cem_lat2_1", {
        'out = "X0"\npull_down = "WE & D0"\npull_up = "!WE_N & !D0"': 'out = "X0"\npass = { from = "D0", on = "WE", on_n = "WE_N" }'})
    s = spec.load(first)
    assert [x.kind for x in s.stages if x.out == "X0"] == [model.PASS, model.TRISTATE]
    inv = 'out = "X0"\npull_down = "Q0"'
    with pytest.raises(spec.SpecError) as e:
        spec.load(variant(tmp_path, LAT2, "cem_lat2_1", {ks: inv}))
    assert e.value.key == "stage[2].out" and "one stage per net" in str(e.value)


def test_pass_float_when_kind(tmp_path):
    p = variant(tmp_path, "pass.toml", "t_pass", {'on_n = "S" }': 'on_n = "S" }\nfloat_when = "S"'})
    st = spec.load(p).stages[1]
    assert st.kind == model.PASS and fmt(st.float_when) == "S"


# LIBERTY: max_capacitance in pF
MAX_CAP = "max_capacitance = 0.0234       # pF"


def test_liberty_max_capacitance_read(tmp_path):
    assert spec.load(LAT2).max_capacitance == 0.0234
    assert spec.load(LAT2RD).max_capacitance is None
    p = variant(tmp_path, "nand2.toml", "t_nand2", {"drive = 1": "drive = 1\n\n[liberty]\nmax_capacitance = 0.039"})
    assert spec.load(p).max_capacitance == 0.039
    p = variant(tmp_path, "nand2.toml", "t_nand2", {"drive = 1": "drive = 1\n\n[liberty]\n"})
    assert spec.load(p).max_capacitance is None


@pytest.mark.parametrize("edits, key, words", [
    ({MAX_CAP: MAX_CAP + "\nmax_transition = 2.5"}, "liberty.max_transition", ["unknown key", "max_capacitance"]),
    ({MAX_CAP: "max_capacitance = -0.0234"}, "liberty.max_capacitance", ["positive number", "-0.0234"]),
    ({MAX_CAP: "max_capacitance = 0"}, "liberty.max_capacitance", ["positive number", "0"]),
    ({MAX_CAP: "max_capacitance = 0.0"}, "liberty.max_capacitance", ["positive number"]),
    ({MAX_CAP: 'max_capacitance = "0.0234"'}, "liberty.max_capacitance", ["positive number", "'0.0234'"]),
    ({MAX_CAP: "max_capacitance = true"}, "liberty.max_capacitance", ["positive number", "True"]),
    ({MAX_CAP: "max_capacitance = [0.0234]"}, "liberty.max_capacitance", ["positive number"]),
    ({MAX_CAP: "max_capacitance = inf"}, "liberty.max_capacitance", ["finite"]),
    ({MAX_CAP: "max_capacitance = nan"}, "liberty.max_capacitance", ["finite"]),
    ({"[liberty]\n": "[liberty.q0]\n"}, "liberty.q0", ["unknown key"]),
])
def test_liberty_max_capacitance_refused(tmp_path, edits, key, words):
    p = variant(tmp_path, LAT2, "cem_lat2_1", edits)
    with pytest.raises(spec.SpecError) as e:
        spec.load(p)
    msg = str(e.value)
    assert e.value.key == key and f"{p}: {key}: " in msg, msg
    for w in words:
        assert w in msg, msg


def test_liberty_not_a_table(tmp_path):
    p = variant(tmp_path, "nand2.toml", "t_nand2", {'reference = "none"': 'reference = "none"\nliberty = 0.0234'})
    with pytest.raises(spec.SpecError) as e:
        spec.load(p)
    assert e.value.key == "liberty" and "table" in str(e.value)
