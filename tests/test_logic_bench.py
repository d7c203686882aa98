# Logic and reset bench parsing tests

import pytest

from benches import logic, logic_reset

CASE_OUTPUT = """case cold32
check cold32.locked = pass (locked = 1)
check cold32.band = FAIL (band 8, expected 9)
check cold32.lock_time = pass (lock_time 12.4 us)
band_miss_flagged = 1
case cold32 done: 3 checks, 1 failed
"""

MODULE = """
module pll_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [10:0] fcount_q,
  output logic [3:0]  band,
  output logic        locked
);
endmodule
"""


def test_parse_counts_checks_and_flag():
    print("parsing a case with one failed check")
    checks, flagged = logic.parse(CASE_OUTPUT, "cold32")
    assert [name for name, _, _ in checks] == ["cold32.locked", "cold32.band", "cold32.lock_time"]
    assert [ok for _, ok, _ in checks] == [True, False, True]
    assert checks[1][2] == "band 8, expected 9"
    assert flagged == 1


def test_parse_without_flag():
    text = CASE_OUTPUT.replace("band_miss_flagged = 1\n", "")
    assert logic.parse(text, "cold32")[1] is None


@pytest.mark.parametrize("text", [
    CASE_OUTPUT.replace("case cold32 done: 3 checks, 1 failed\n", ""),
    CASE_OUTPUT.replace("3 checks, 1 failed", "3 checks, 0 failed"),
    CASE_OUTPUT.replace("3 checks, 1 failed", "4 checks, 1 failed"),
    CASE_OUTPUT.replace("= pass (locked = 1)", "= maybe (locked = 1)"),
    CASE_OUTPUT.replace("check cold32.locked", "check cold32."),
    CASE_OUTPUT.replace("check cold32.lock_time", "check cold32.locked"),
    CASE_OUTPUT.replace("check cold32.band", "check cold31.band"),
    "case cold32 done: 0 checks, 0 failed\n",
    "",
])
def test_parse_refuses_broken_output(text):
    print("parsing a broken case output")
    with pytest.raises(logic.BenchError):
        logic.parse(text, "cold32")


def test_parse_refuses_another_case():
    with pytest.raises(logic.BenchError):
        logic.parse(CASE_OUTPUT, "cold31")


def test_model_sources_leave_out_the_runnable_top():
    names = [path.name for path in logic.model_sources()]
    assert "pll_rnm_top.sv" not in names
    assert names[0] == "rnm_params.sv"
    assert "pll_logic.sv" in names and "pll_loop.sv" in names


def test_ports_in_order():
    print("reading the ports of a small module")
    assert logic_reset.ports(MODULE) == [
        ("input", 1, "ref_clk"), ("input", 1, "rst_n"), ("input", 11, "fcount_q"),
        ("output", 4, "band"), ("output", 1, "locked"),
    ]


def test_ports_of_the_rtl():
    found = logic_reset.ports((logic.ROOT / "rtl/pll_logic.sv").read_text())
    outputs = {name: width for direction, width, name in found if direction == "output"}
    assert outputs["band"] == 4 and outputs["presel"] == 2 and outputs["locked"] == 1


@pytest.mark.parametrize("text", [
    MODULE.replace("pll_logic", "other"),
    MODULE.replace("output logic [3:0]  band,", "output [3:0] band,"),
    MODULE.replace("output logic [3:0]  band,\n  output logic        locked", "input logic done"),
])
def test_ports_refuse_what_they_cannot_read(text):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.ports(text)


def test_testbench_checks_every_output():
    text = logic_reset.testbench(logic_reset.ports(MODULE))
    assert "$isunknown(band)" in text and "$isunknown(locked)" in text
    assert "$isunknown(rst_n)" not in text
    assert "fcount_q = '0;" in text


def test_unknown_outputs_found():
    print("reading a reset run with one unknown output")
    text = "checked held\nunknown released band xx01\nchecked released\n"
    assert logic_reset.unknown_outputs(text) == ["band"]
    assert logic_reset.unknown_outputs("checked held\nchecked released\n") == []


@pytest.mark.parametrize("text", ["checked held\n", "checked released\n", ""])
def test_unknown_outputs_need_both_phases(text):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.unknown_outputs(text)
