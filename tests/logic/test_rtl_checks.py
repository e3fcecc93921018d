import shutil

import pytest

import rtl_checks
from rtl_checks import RTL, CheckError


def planted_copy(tmp_path, file_name, old, new, reason):
    """RTL copy with one deliberate bug, marked as such on its first line."""
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    path = rtl / file_name
    text = path.read_text()
    assert old in text, f"the planted patch no longer applies to {file_name}"
    path.write_text(f"// deliberate test bug: {reason}\n" + text.replace(old, new, 1))
    return rtl


def test_lint_is_clean():
    assert rtl_checks.lint() == []


def test_every_analog_output_comes_from_a_flip_flop(tmp_path):
    missing, latches = rtl_checks.unregistered_outputs(tmp_path)
    assert missing == []
    assert latches == []


def test_flop_check_sees_logic_after_the_register(tmp_path):
    rtl = planted_copy(
        tmp_path, "rx_logic.sv",
        "        .pd(pd), .park(park),",
        "        .pd(pd_q), .park(park),",
        "pd passes a gate after its register")
    top = rtl / "rx_logic.sv"
    top.write_text(top.read_text().replace(
        "    localparam int PipeDepth = 8;\n",
        "    localparam int PipeDepth = 8;\n    logic pd_q;\n    assign pd = pd_q | !rst_n;\n"))
    missing, _ = rtl_checks.unregistered_outputs(tmp_path / "run", rtl)
    assert missing == ["pd[0]"]


def test_reset_leaves_no_output_unknown(tmp_path):
    assert rtl_checks.reset_unknowns(tmp_path) == 0


def test_reset_test_sees_a_pin_without_reset(tmp_path):
    rtl = planted_copy(
        tmp_path, "code_reg.sv",
        "            {sgn_i_d, sgn_q_d, th_d, dl_d} <= DataReset;\n",
        "",
        "the data path pins are left out of the reset")
    assert rtl_checks.reset_unknowns(tmp_path / "run", rtl) == 21


def test_decode_and_prbs_match_the_python_reference(tmp_path):
    bad_codes, bad_words = rtl_checks.unit_mismatches(tmp_path)
    assert bad_codes == []
    assert bad_words == []


def test_unit_check_sees_a_swapped_delay_decode(tmp_path):
    rtl = planted_copy(
        tmp_path, "code_reg.sv",
        "legs = 3'd3 - {1'b0, step};",
        "legs = {1'b0, step};",
        "delay legs decoded the wrong way")
    bad_codes, _ = rtl_checks.unit_mismatches(tmp_path / "run", rtl)
    assert len(bad_codes) == 256


def test_load_toggle_rejoins_rclk_after_a_runt_edge(tmp_path):
    assert rtl_checks.toggles_out_of_step(tmp_path) == 0


def test_runt_check_sees_two_independent_toggles(tmp_path):
    rtl = planted_copy(
        tmp_path, "deser.sv",
        "            rclk        <= pair_load_n;\n",
        "            rclk        <= ~rclk;\n",
        "rclk toggles on its own beside the load enable")
    out_of_step = rtl_checks.toggles_out_of_step(tmp_path / "run", rtl)
    print(f"independent toggles: out of step after {out_of_step} full edges")
    assert out_of_step >= 3


def test_cold_training_locks_and_resumes(tmp_path):
    result = rtl_checks.train(tmp_path, "train", 300.0, 11, (6.2, -20.0, 31.0, -1.0))
    assert result["failures"] == 0
    assert result["cold_train_ns"] < 5000.0
    assert result["resume_ns"] < 150.0


@pytest.mark.parametrize("name, old, new", [
    ("late", "        eq_d      <= eq_e;\n",
             "        eq_d      <= eq_late;\n        eq_late   <= eq_e;\n"),
    ("early", "eq_old[6], eq_old[1], eq_old[4], eq_old[2]}",
              "eq_d[6], eq_d[1], eq_d[4], eq_d[2]}"),
])
def test_misaligned_edge_word_never_locks(tmp_path, name, old, new):
    rtl = planted_copy(tmp_path, "deser.sv", old, new,
                       f"part of the edge word taken one capture {name}")
    deser = rtl / "deser.sv"
    deser.write_text(deser.read_text().replace(
        "    logic [7:0] eq_d;", "    logic [7:0] eq_d;\n    logic [7:0] eq_late = '0;"))
    result = rtl_checks.train(tmp_path / "run", "train", 0.0, 12, idle_ns=500, rtl_dir=rtl)
    assert result["failures"] >= 2
    assert result["cold_train_ns"] >= 5000.0
    assert result["resume_ns"] >= 300.0


def test_figure_raises_on_a_missing_line():
    with pytest.raises(CheckError):
        rtl_checks.figure("reset test\nchecked_bits = 106\n", "reset_unknowns")


def test_sources_raise_without_the_top(tmp_path):
    (tmp_path / "sync2.sv").write_text("module sync2; endmodule\n")
    with pytest.raises(CheckError):
        rtl_checks.sources(tmp_path)
