"""Tests of the sequencer flow's parsers and of the routed netlist writer."""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow_small"
sys.path.insert(0, str(ROOT / "flow"))

import routed_to_spice  # noqa: E402
import seq_flow  # noqa: E402

STA_LOG = """Found 1 unannotated drivers.
 tie/LO
Found 0 partially unannotated drivers.
worst slack max {setup}
worst slack min {hold}
"""


def convert(tmp_path, verilog=None, spef=None):
    output = tmp_path / "top.spice"
    status = routed_to_spice.main([str(verilog or CASE / "final.v"), str(spef or CASE / "final.spef"),
                                   str(output), "--rtl", str(CASE / "top.sv"), "--top", "top"])
    return status, output


def test_netlist_keeps_rtl_port_order_and_caps(tmp_path):
    status, output = convert(tmp_path)
    assert status == 0
    text = output.read_text()
    print(text)
    assert ".subckt top clk a0 a1 y vdd vss" in text
    # The assign names the buffer's output after the port
    assert "xn_7_ net1 vss vss vdd vdd y sky130_fd_sc_hd__buf_2" in text
    assert "xgate_0__and a0 a1 vss vss vdd vdd hold0 sky130_fd_sc_hd__and2_1" in text
    assert "cw_hold0 hold0 vss 3.1000f" in text
    assert "cw_y y vss 4.0000f" in text
    assert "cw_net1 net1 vss 0.7500f" in text


def test_missing_net_capacitance_fails(tmp_path):
    spef = tmp_path / "final.spef"
    spef.write_text((CASE / "final.spef").read_text().replace("*D_NET *5 0.00075\n*END\n", ""))
    status, _ = convert(tmp_path, spef=spef)
    assert status == 1


def test_garbled_capacitance_fails(tmp_path):
    spef = tmp_path / "final.spef"
    spef.write_text((CASE / "final.spef").read_text().replace("0.0031", "0.00x1"))
    status, _ = convert(tmp_path, spef=spef)
    assert status == 1


def test_open_input_fails(tmp_path):
    verilog = tmp_path / "final.v"
    verilog.write_text((CASE / "final.v").read_text().replace("    .B(a[1]),\n", ""))
    status, _ = convert(tmp_path, verilog=verilog)
    assert status == 1


def test_sta_figures():
    assert seq_flow.parse_sta(STA_LOG.format(setup="0.3356", hold="-0.1084"), "fast") == (0.3356, -0.1084)


def test_sta_without_hold_line_fails():
    text = STA_LOG.format(setup="0.3356", hold="0.1").replace("worst slack min 0.1\n", "")
    with pytest.raises(seq_flow.FlowError, match="worst slack"):
        seq_flow.parse_sta(text, "fast")


def test_sta_garbled_slack_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_sta(STA_LOG.format(setup="0.33x", hold="0.1"), "slow")


def test_unannotated_signal_net_fails():
    text = STA_LOG.format(setup="1", hold="1").replace("1 unannotated", "2 unannotated")
    text = text.replace(" tie/LO\n", " tie/LO\n flop/Q\n")
    with pytest.raises(seq_flow.FlowError, match="without extracted parasitics"):
        seq_flow.parse_sta(text, "slow")


@pytest.mark.parametrize("slacks, worst", [([(1.0, 0.3), (0.4, 0.2)], (0.4, 0.2)),
                                           ([(0.4, 0.2), (1.0, 0.3)], (0.4, 0.2)),
                                           ([(0.4, 0.3), (1.0, -0.2)], (0.4, -0.2))])
def test_worst_over_corners(slacks, worst):
    assert seq_flow.worst(slacks) == worst


def route_case(tmp_path, metrics):
    logs = seq_flow.stage_dir(tmp_path, "logs")
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    return tmp_path


def test_route_violations_add_drc_and_antenna(tmp_path):
    work = route_case(tmp_path, {"detailedroute__route__drc_errors": 3,
                                 "detailedroute__antenna__violating__nets": 2})
    assert seq_flow.route_violations(work) == 5


def test_route_report_without_antenna_count_fails(tmp_path):
    work = route_case(tmp_path, {"detailedroute__route__drc_errors": 0})
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(work)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(seq_flow.FlowError, match="no such file"):
        seq_flow.route_violations(tmp_path)


def test_resized_hand_cell_fails(tmp_path):
    synthesised = tmp_path / "synth.v"
    synthesised.write_text(" sky130_fd_sc_hd__and2_1 \\gate[0].and  (.A(a));\n"
                           " sky130_fd_sc_hd__dfxtp_1 \\q$_DFF_P_  (.D(d));\n")
    routed = tmp_path / "routed.v"
    routed.write_text(" sky130_fd_sc_hd__and2_2 \\gate[0].and  (.A(a));\n"
                      " sky130_fd_sc_hd__dfxtp_2 \\q$_DFF_P_  (.D(d));\n")
    with pytest.raises(seq_flow.FlowError, match="and2_1 -> sky130_fd_sc_hd__and2_2"):
        seq_flow.check_hand_cells(synthesised, routed)
    # A flop the synthesis named may be resized
    shutil.copy(synthesised, routed)
    assert seq_flow.check_hand_cells(synthesised, routed) == 1


def input_block(name, delay, slack, borrow=None):
    text = (f"input {name} {delay}\nStartpoint: {name} (input port clocked by clk)\n"
            "            10.0673   data required time\n"
            "            -9.1796   data arrival time\n"
            "-----------------------------------------------------------\n"
            f"             {slack}   slack (MET)\n\n")
    if borrow:
        text += ("Time Borrowing Information\n--------------------------------------------\n"
                 f"max time borrow                         {borrow[0]}\n"
                 f"actual time borrow                      {borrow[1]}\n"
                 "--------------------------------------------\n\n")
    return text


def input_log(setup=0.4, hold=0.1, skip=None):
    return "".join(input_block(name, delay, setup if delay == "max" else hold)
                   for name in seq_flow.INPUT_PORTS for delay in ("max", "min")
                   if (name, delay) != skip)


def test_input_needs_from_slack():
    slacks = seq_flow.parse_inputs(input_log(0.4, 0.1), "slow")
    assert len(slacks) == 23
    times = seq_flow.input_times(slacks, 2.0, 0.0)
    assert times["din[15]"] == pytest.approx((1.6, -0.1))


def test_input_without_report_fails():
    with pytest.raises(seq_flow.FlowError, match="no slack for input we min"):
        seq_flow.parse_inputs(input_log(skip=("we", "min")), "fast")


def test_input_without_path_fails():
    text = input_log().replace(input_block("cs", "max", 0.4), "input cs max\nNo paths found.\n")
    with pytest.raises(seq_flow.FlowError, match="0 slack lines for input cs max"):
        seq_flow.parse_inputs(text, "slow")


def test_latch_margin_adds_the_borrow_left():
    text = input_log().replace(input_block("din[3]", "max", 0.4),
                               input_block("din[3]", "max", "0.0000", borrow=("4.5350", "4.0000")))
    slacks = seq_flow.parse_inputs(text, "slow")
    assert slacks["din[3]"] == pytest.approx((0.535, 0.1))
    assert seq_flow.input_times(slacks, 2.5, 0.0)["din[3]"] == pytest.approx((1.965, -0.1))


def test_partial_borrow_report_fails():
    text = input_log().replace(input_block("din[3]", "max", 0.4),
                               input_block("din[3]", "max", "0.0000", borrow=("4.5", "4.0"))
                               .replace("actual time borrow", "actual borrow"))
    with pytest.raises(seq_flow.FlowError, match="partial time borrowing"):
        seq_flow.parse_inputs(text, "slow")


def test_garbled_input_slack_fails():
    text = input_log().replace(input_block("sleep", "min", 0.1), input_block("sleep", "min", "0.1x"))
    with pytest.raises(seq_flow.FlowError, match="sleep min"):
        seq_flow.parse_inputs(text, "slow")


@pytest.mark.parametrize("times", [[(1.6, -0.1), (0.5, 0.2)], [(0.5, 0.2), (1.6, -0.1)]])
def test_worst_needs_in_either_order(times):
    assert seq_flow.worst_needs(times) == (1.6, 0.2)
