import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "ladclk_flow.py"
spec = importlib.util.spec_from_file_location("ladclk_flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError

JUDGE_SLOW = """\
OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
corner slow sky130_fd_sc_hd__ss_100C_1v60.lib
Startpoint: gray_sync.q[1]$_DFF_PN0_
            0.686   slack (MET)

worst slack max 0.2606
worst slack min -0.0415
lock window early 2.4871 late 3.0142
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_0412_ net:VGND
\tbbox = ( 41.17, 22.61 ) - ( 41.31, 22.75 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_0097_ net:_0103_
\tbbox = ( 12.05, 30.2 ) - ( 12.12, 30.34 ) on Layer met2
"""

NETLIST = """\
 sky130_fd_sc_hd__dlygate4sd3_1 \\lock_window.fb_delay.stage_0  (.A(clknet_1_0__leaf_CKFB),
    .X(\\lock_window.fb_delay.tap[0] ));
 sky130_fd_sc_hd__dlygate4sd3_1 \\lock_window.fb_delay.stage_1  (.A(\\lock_window.fb_delay.tap[0] ),
    .X(\\lock_window.fb_delay.tap[1] ));
 sky130_fd_sc_hd__dlygate4sd3_1 \\lock_window.fb_delay.stage_2  (.A(\\lock_window.fb_delay.tap[1] ),
    .X(\\lock_window.fb_delay.z ));
 sky130_fd_sc_hd__dlygate4sd3_1 \\lock_window.ref_delay.stage_0  (.A(clknet_1_0__leaf_CKREF),
    .X(\\lock_window.ref_delay.tap[0] ));
 sky130_fd_sc_hd__dlygate4sd3_1 \\lock_window.ref_delay.stage_1  (.A(\\lock_window.ref_delay.tap[0] ),
    .X(\\lock_window.ref_delay.tap[1] ));
 sky130_fd_sc_hd__dlygate4sd3_1 \\lock_window.ref_delay.stage_2  (.A(\\lock_window.ref_delay.tap[1] ),
    .X(\\lock_window.ref_delay.z ));
 sky130_fd_sc_hd__dfstp_1 \\lock_window.ref_late_seen$_DFF_PN1_  (.D(\\lock_window.ref_delay.z ),
    .Q(\\lock_window.ref_late_seen ),
    .SET_B(_0007_),
    .CLK(clknet_2_1__leaf_CKFB_regs));
"""


def metrics(drc=2, nets=0, pins=0):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 460,
                       "detailedroute__route__drc_errors": drc,
                       "detailedroute__antenna__violating__nets": nets,
                       "detailedroute__antenna__violating__pins": pins})


def test_judge_reads_setup_and_hold():
    assert flow.parse_judge(JUDGE_SLOW, "slow") == {"setup": 0.2606, "hold": -0.0415,
                                                    "early": 2.4871, "late": 3.0142}


def test_judge_without_lock_window_fails():
    text = JUDGE_SLOW.replace("lock window early 2.4871 late 3.0142\n", "")
    with pytest.raises(FlowError, match="lock window 0 times"):
        flow.parse_judge(text, "slow")


def test_judge_garbled_lock_window_fails():
    text = JUDGE_SLOW.replace("late 3.0142", "late 3.0.42")
    with pytest.raises(FlowError, match="unreadable lock window"):
        flow.parse_judge(text, "slow")


def test_judge_without_hold_fails():
    text = JUDGE_SLOW.replace("worst slack min -0.0415\n", "")
    with pytest.raises(FlowError, match="no worst hold slack"):
        flow.parse_judge(text, "slow")


def test_judge_of_another_corner_fails():
    with pytest.raises(FlowError, match="not fast alone"):
        flow.parse_judge(JUDGE_SLOW, "fast")


def test_judge_with_nothing_timed_fails():
    text = JUDGE_SLOW.replace("worst slack max 0.2606", "worst slack max INF")
    with pytest.raises(FlowError, match="no timed setup path"):
        flow.parse_judge(text, "slow")


def test_judge_garbled_slack_fails():
    text = JUDGE_SLOW.replace("worst slack min -0.0415", "worst slack min -0.04x5")
    with pytest.raises(FlowError, match="unreadable hold slack"):
        flow.parse_judge(text, "slow")


def test_judge_reported_twice_fails():
    with pytest.raises(FlowError, match="twice"):
        flow.parse_judge(JUDGE_SLOW + "worst slack max 0.3\n", "slow")


def test_empty_judge_fails():
    with pytest.raises(FlowError):
        flow.parse_judge("", "slow")


def test_worst_takes_the_lower_in_either_order():
    assert flow.worst({"setup": 0.26, "hold": -0.04}) == -0.04
    assert flow.worst({"setup": -0.04, "hold": 0.26}) == -0.04
    assert flow.worst({"setup": 1.5, "hold": 0.75}) == 0.75


def test_route_counts_match_the_report():
    assert flow.parse_route(metrics(drc=2, nets=1, pins=3), DRC_REPORT) == {
        "drc": 2, "antenna_nets": 1, "antenna_pins": 3}


def test_clean_route_has_an_empty_report():
    assert flow.parse_route(metrics(drc=0), "")["drc"] == 0


def test_route_report_disagreeing_with_metrics_fails():
    with pytest.raises(FlowError, match="lists 2 violations, the metrics 0"):
        flow.parse_route(metrics(drc=0), DRC_REPORT)


def test_route_without_drc_count_fails():
    text = json.dumps({"detailedroute__antenna__violating__nets": 0,
                       "detailedroute__antenna__violating__pins": 0})
    with pytest.raises(FlowError, match="drc_errors"):
        flow.parse_route(text, "")


def test_garbled_route_metrics_fail():
    with pytest.raises(FlowError, match="not JSON"):
        flow.parse_route(metrics()[:40], DRC_REPORT)


def test_klayout_report_items_counted():
    text = ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <items>\n"
            "  <item>\n   <category>'m1.2'</category>\n  </item>\n"
            "  <item>\n   <category>'li.3'</category>\n  </item>\n </items>\n</report-database>\n")
    assert flow.parse_klayout_drc(text) == 2


def test_clean_klayout_report():
    text = "<report-database>\n <items>\n </items>\n</report-database>\n"
    assert flow.parse_klayout_drc(text) == 0


def test_klayout_report_without_items_fails():
    with pytest.raises(FlowError, match="no list of items"):
        flow.parse_klayout_drc("<report-database>\n <categories/>\n</report-database>\n")


def test_cut_klayout_report_fails():
    with pytest.raises(FlowError, match="not a complete"):
        flow.parse_klayout_drc("<report-database>\n <items>\n  <item>\n")


def test_delay_chains_found():
    assert flow.delay_chains(NETLIST) == 6


def test_missing_stage_fails():
    text = NETLIST.replace("ref_delay.stage_1 ", "ref_delay.stage_9 ")
    with pytest.raises(FlowError, match="no lock_window.ref_delay.stage_1"):
        flow.delay_chains(text)


def test_resized_stage_fails():
    text = NETLIST.replace("dlygate4sd3_1 \\lock_window.fb_delay.stage_2", "buf_1 \\lock_window.fb_delay.stage_2")
    with pytest.raises(FlowError, match="stage_2 is a sky130_fd_sc_hd__buf_1"):
        flow.delay_chains(text)


def test_stage_bypassed_fails():
    text = NETLIST.replace(".A(\\lock_window.fb_delay.tap[1] )", ".A(\\lock_window.fb_delay.tap[0] )")
    with pytest.raises(FlowError, match="stage_2 is not driven by the stage before it"):
        flow.delay_chains(text)


def test_netlist_without_chains_fails():
    with pytest.raises(FlowError, match="no lock_window.ref_delay.stage_0"):
        flow.delay_chains("module ladclk_ctrl (CKREF);\nendmodule\n")
