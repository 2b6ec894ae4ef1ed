import pytest

from cemgen.boolean import And, ExprError, Name, Not, Or, evaluate, fmt, names, parse, verilog


def test_precedence():
    assert parse("A | B & !C") == Or((Name("A"), And((Name("B"), Not(Name("C"))))))
    assert parse("!A & B") == And((Not(Name("A")), Name("B")))
    assert parse("!(A & B)") == Not(And((Name("A"), Name("B"))))


def test_chains_flatten():
    assert parse("A&B&C") == parse("(A&B)&C") == parse("A&(B&C)") == And((Name("A"), Name("B"), Name("C")))
    assert parse("((A))") == Name("A")


@pytest.mark.parametrize("text, canon", [
    ("!(A1&A2 | B1&B2)", "!(A1&A2 | B1&B2)"),
    ("A & ( B | C )", "A&(B | C)"),
    ("(A|B)&C", "(A | B)&C"),
    ("A|(B&C)", "A | B&C"),
    ("!!A", "!!A"),
    ("!(A|B)", "!(A | B)"),
])
def test_print_canonical(text, canon):
    assert fmt(parse(text)) == canon
    assert parse(fmt(parse(text))) == parse(text)


def test_verilog_text():
    assert verilog(parse("!(A1&A2 | B1&B2)")) == "~(A1 & A2 | B1 & B2)"
    assert verilog(parse("(A|B)&!C")) == "(A | B) & ~C"


def test_evaluate_truth_table():
    e = parse("!(A&(B|C))")
    rows = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    assert [evaluate(e, dict(A=a, B=b, C=c)) for a, b, c in rows] == [1, 1, 1, 1, 1, 0, 0, 0]


def test_names_first_seen():
    assert names(parse("B2 & A1 | !B2 & C")) == ["B2", "A1", "C"]


@pytest.mark.parametrize("text, pos, expected", [
    ("", 1, "a name"),
    ("A&", 3, "a name"),
    ("A&(B", 5, "')'"),
    ("A)", 2, "the end"),
    ("A | | B", 5, "a name"),
    ("A + B", 3, "a name"),
    ("A B", 3, "'&', '|' or the end"),
    ("!", 2, "a name"),
])
def test_garbled(text, pos, expected):
    with pytest.raises(ExprError) as e:
        parse(text)
    assert isinstance(e.value, ValueError)
    assert e.value.pos == pos
    msg = str(e.value)
    assert f'"{text}"' in msg and f"position {pos}" in msg and expected in msg


def test_verilog_nested_negation():
    # ~~A is no Verilog primary: each inner negation gets parentheses
    assert verilog(parse("!!A")) == "~(~A)"
    assert verilog(parse("!!!(A & !!(B | C))")) == "~(~(~(A & ~(~(B | C)))))"
    assert verilog(parse("!A & !(B | C)")) == "~A & ~(B | C)"
