import math

import pytest

from cemgen.writepath import (MARGIN_MIN_PS, MEASURES, Net, WritePathError, check, read_log, read_spef,
                              widest)
from helpers import CASES

SMALL = CASES / "block" / "small_spef.txt"


def good_log(**changes) -> str:
    values = dict.fromkeys(MEASURES, "1.000000e+00") | {"margin_ps": "2.082190e+03"} | changes
    lines = ["Circuit: write hold", "  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines + ["", "Total analysis time (seconds) = 38.1"]) + "\n"


# SPEF
def test_spef_small_totals():
    nets = read_spef(SMALL)
    assert set(nets) == {"CLK", "wl[0]", "wl[1]", "bl[0]"}
    assert nets["CLK"].c == pytest.approx(2.5e-15)
    assert nets["CLK"].r == pytest.approx(150)           # 0.1 + 0.05 kOhm
    assert nets["wl[0]"].c == pytest.approx(4.0e-15)     # coupling counted in the total
    assert nets["wl[0]"].r == pytest.approx(20)
    assert nets["bl[0]"].r == pytest.approx(25)


def test_spef_net_without_res_has_no_r():
    assert read_spef(SMALL)["wl[1]"].r is None


def test_spef_missing_names_file(tmp_path):
    path = tmp_path / "rf4x4.spef"
    with pytest.raises(WritePathError, match=f"{path}: no such SPEF"):
        read_spef(path)


@pytest.mark.parametrize("old, new", [
    ("*D_NET *2 4.0", "*D_NET *2 four"),                 # total C not a number
    ("1 *12:X *11:WE 0.02", "1 *12:X *11:WE"),            # resistor without a value
    ("*D_NET *3 3.5", "*D_NET *9 3.5"),                   # name not in the map
    ("*C_UNIT 1 FF", "*C_UNIT 1 FARADS"),
])
def test_spef_garbled_names_file(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "garbled_spef.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(WritePathError, match=f"{path}:\\d+: garbled SPEF"):
        read_spef(path)


def test_spef_truncated_names_file(tmp_path):
    path = tmp_path / "cut_spef.txt"
    path.write_text(SMALL.read_text().rsplit("*END", 1)[0])
    with pytest.raises(WritePathError, match=f"{path}: garbled SPEF: \\*D_NET bl\\[0\\] has no \\*END"):
        read_spef(path)


def test_spef_not_spef_names_file(tmp_path):
    path = tmp_path / "rf4x4.spef"
    path.write_text("module rf4x4 ();\nendmodule\n")
    with pytest.raises(WritePathError, match=f"{path}: garbled SPEF"):
        read_spef(path)


# PICK
@pytest.mark.parametrize("order", [["wl[0]", "wl[1]"], ["wl[1]", "wl[0]"]])
def test_widest_unequal_both_orders(order):
    nets = {"wl[0]": Net("wl[0]", 4.3e-15, 100), "wl[1]": Net("wl[1]", 4.9e-15, 130)}
    assert widest(nets, order) == "wl[1]"
    nets = {"wl[0]": Net("wl[0]", 4.9e-15, 100), "wl[1]": Net("wl[1]", 4.3e-15, 130)}
    assert widest(nets, order) == "wl[0]"


def test_widest_net_not_in_spef():
    with pytest.raises(WritePathError, match="no net bl\\[3\\]"):
        widest({"bl[0]": Net("bl[0]", 1e-15, None)}, ["bl[0]", "bl[3]"])


# MARGIN
def test_margin_just_under_minimum_fails():
    faults = check({"typ": 2082.2, "slow": MARGIN_MIN_PS - 0.1, "fast": 2054.5}, {})
    assert faults == [f"write_hold.margin_slow_ps = 1499.9 is under {MARGIN_MIN_PS} ps"]


def test_margin_at_minimum_passes():
    assert check({"typ": 2082.2, "slow": MARGIN_MIN_PS, "fast": 2054.5}, {"write_ok_typ": 1}) == []


def test_margin_nan_fails():
    assert check({"typ": math.nan}, {})


def test_write_not_taken_fails():
    assert check({"typ": 2082.2}, {"write_ok_typ": 0}) == ["write_hold.write_ok_typ = 0, not 1"]


# LOG
def test_log_reads_measures(tmp_path):
    path = tmp_path / "write_hold_typ.log"
    path.write_text(good_log())
    values = read_log(path)
    assert values["margin_ps"] == pytest.approx(2082.19)
    assert values["write_ok"] == 1


def test_log_missing_names_file(tmp_path):
    path = tmp_path / "write_hold_slow.log"
    with pytest.raises(WritePathError, match=f"{path}: no such ngspice log"):
        read_log(path)


def test_log_garbled_names_file(tmp_path):
    path = tmp_path / "write_hold_fast.log"
    path.write_text("\x00\x17Circuit: write hold\nmargin_ps =\n")
    with pytest.raises(WritePathError, match=f"{path}: "):
        read_log(path)


def test_log_cut_short_names_file(tmp_path):
    path = tmp_path / "write_hold_typ.log"
    path.write_text(good_log(held_ok=None))
    with pytest.raises(WritePathError, match=f"{path}: garbled ngspice log: no line 'held_ok = number'"):
        read_log(path)


def test_log_stopped_simulation_fails(tmp_path):
    path = tmp_path / "write_hold_typ.log"
    path.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.99e-08\nrun simulation(s) aborted\n")
    with pytest.raises(WritePathError, match="Timestep too small"):
        read_log(path)


def test_measure_not_crossed_fails_not_zero(tmp_path):
    # ngspice's own lines for a WHEN that never crossed, and what rests on it
    path = tmp_path / "write_hold_typ.log"
    text = good_log(d_move_r=None, hold_rise_ps="failed", margin_ps="failed")
    text = text.replace("  Measurements for Transient Analysis\n",
                        "  Measurements for Transient Analysis\n\nError: measure  d_move_r  when(WHEN) : out of interval\n"
                        " .meas tran d_move_r when v(d)=0.6 cross=1 td=12n failed!\n")
    path.write_text(text)
    with pytest.raises(WritePathError, match=f"{path}: the measure d_move_r did not cross"):
        read_log(path)


def test_measure_reading_failed_is_not_a_number(tmp_path):
    path = tmp_path / "write_hold_typ.log"
    path.write_text(good_log(margin_ps="failed"))
    with pytest.raises(WritePathError, match="the measure margin_ps"):
        read_log(path)
