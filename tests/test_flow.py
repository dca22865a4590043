"""Logic flow report tests"""

import os

import pytest

from bucketphase import flow

DESIGN = flow.DESIGN

PATH = """Startpoint: {start}
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: {end}
          (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {path_type}
Corner: {corner}

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.575    0.575   clock network delay (propagated)
   0.000    0.575 ^ ring_n.phase[0]$_DFF_PN0_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.863    1.438 v ring_n.phase[0]$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtp_1)
   2.448    3.886 v _306_/Y (sky130_fd_sc_hd__a2bb2oi_2)
   0.000    3.886 v ring_n.advance[4]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)
            3.886   data arrival time

   4.000    4.000   clock clk (rise edge)
   0.516    4.516   clock network delay (propagated)
   0.029    4.545   clock reconvergence pessimism
            4.545 ^ ring_n.advance[4]$_DFF_PN0_/CLK (sky130_fd_sc_hd__dfrtp_1)
  -0.273    4.271   library setup time
            4.271   data required time
-----------------------------------------------------------
            4.271   data required time
           -3.886   data arrival time
-----------------------------------------------------------
           {slack}   slack ({verdict})


"""

CELL_USAGE = """Cell type report:                       Count       Area
  Fill cell                               622    3519.63
  Tap cell                                 80     100.10
  Clock buffer                              7     132.63
  Timing Repair Buffer                     56     480.46
  Sequential cell                          41    1027.24
  Multi-Input combinational cell          179    1442.63
  Total                                   986    6702.69
"""


def path(slack, path_type="max", corner="slow", start="ring_n.phase[0]$_DFF_PN0_", end="ring_n.advance[4]$_DFF_PN0_"):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return PATH.format(slack=f"{slack:.3f}", path_type=path_type, corner=corner, start=start, end=end, verdict=verdict)


def write_work(folder, slacks, drc=0, antenna_nets=0):
    """Write the reports and logs that a flow run leaves, with slacks[check][corner]."""
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for check, path_type in flow.CHECKS.items():
        for corner in flow.CORNERS:
            (reports / f"{check}_{corner}.rpt").write_text(path(slacks[check][corner], path_type, corner))
    (reports / "6_drc_count.rpt").write_text("0\n")
    (logs / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 14.\n"
        f"[INFO DRT-0199]   Number of violations = {drc}.\n"
    )
    (logs / "flow_report.log").write_text(
        f"[INFO ANT-0002] Found {antenna_nets} net violations.\n"
        f"[INFO ANT-0001] Found {antenna_nets} pin violations.\n" + CELL_USAGE
    )
    return folder


def slack_table(setup_slow, setup_fast, hold_slow, hold_fast):
    return {"setup": {"slow": setup_slow, "fast": setup_fast}, "hold": {"slow": hold_slow, "fast": hold_fast}}


def test_known_report_gives_its_slack():
    text = path(0.385) + path(2.768, start="reset_sync[1]$_DFF_PN0_")

    assert flow.worst_path_slack(text, "max", "slow") == pytest.approx(0.385)


def test_violated_path_gives_a_negative_slack():
    text = path(1.2) + path(-0.712)

    assert flow.worst_path_slack(text, "max", "slow") == pytest.approx(-0.712)


def test_worst_corner_is_picked_in_both_orders(tmp_path):
    slow_worse = flow.figures(write_work(tmp_path / "a", slack_table(0.385, 2.446, 0.402, 0.180)))
    fast_worse = flow.figures(write_work(tmp_path / "b", slack_table(2.446, 0.385, 0.180, 0.402)))

    for result in (slow_worse, fast_worse):
        assert result["setup_slack_ns"] == pytest.approx(0.385)
        assert result["hold_slack_ns"] == pytest.approx(0.180)
    assert slow_worse["setup_slack_slow_ns"] == pytest.approx(0.385)
    assert fast_worse["setup_slack_fast_ns"] == pytest.approx(0.385)


def test_violations_add_the_last_router_count_and_antenna_nets(tmp_path):
    result = flow.figures(write_work(tmp_path, slack_table(0.4, 2.4, 0.4, 0.2), drc=3, antenna_nets=2))

    assert result["drc_violations"] == 3
    assert result["antenna_nets"] == 2
    assert result["route_violations"] == 5


def test_cells_leave_out_fill_and_tap(tmp_path):
    result = flow.figures(write_work(tmp_path, slack_table(0.4, 2.4, 0.4, 0.2)))

    assert result["cells"] == 284
    assert result["area_um2"] == pytest.approx(3082.96)


def test_missing_report_fails(tmp_path):
    work = write_work(tmp_path, slack_table(0.4, 2.4, 0.4, 0.2))
    (work / "reports" / DESIGN / "hold_fast.rpt").unlink()

    with pytest.raises(flow.ReportError, match="cannot read"):
        flow.figures(work)


def test_empty_report_fails():
    with pytest.raises(flow.ReportError, match="no path"):
        flow.worst_path_slack("No paths found.\n", "min", "fast")


def test_report_of_the_wrong_corner_fails():
    with pytest.raises(flow.ReportError, match="at corner fast"):
        flow.worst_path_slack(path(0.5, "min", "slow"), "min", "fast")


def test_path_without_slack_fails():
    text = path(0.385).replace("slack (MET)", "slack")

    with pytest.raises(flow.ReportError, match="without one max slack"):
        flow.worst_path_slack(text, "max", "slow")


def test_cut_router_log_fails(tmp_path):
    work = write_work(tmp_path, slack_table(0.4, 2.4, 0.4, 0.2))
    (work / "logs" / DESIGN / "5_2_route.log").write_text("[INFO DRT-0195] Start detailed routing.\n")

    with pytest.raises(flow.ReportError, match="5_2_route.log"):
        flow.figures(work)


def test_missing_antenna_line_fails(tmp_path):
    work = write_work(tmp_path, slack_table(0.4, 2.4, 0.4, 0.2))
    (work / "logs" / DESIGN / "flow_report.log").write_text(CELL_USAGE)

    with pytest.raises(flow.ReportError, match="flow_report.log"):
        flow.figures(work)


def test_garbled_drc_count_fails(tmp_path):
    work = write_work(tmp_path, slack_table(0.4, 2.4, 0.4, 0.2))
    (work / "reports" / DESIGN / "6_drc_count.rpt").write_text("grep: no such file\n")

    with pytest.raises(flow.ReportError, match="no violation count"):
        flow.figures(work)


def test_flow_reruns_only_when_an_input_is_newer(tmp_path):
    source = tmp_path / "bucketphase_logic.sv"
    source.write_text("module bucketphase_logic; endmodule\n")
    assert flow.stale(tmp_path / "work", [source])

    netlist = tmp_path / "work" / "results" / DESIGN / flow.NETLIST
    netlist.parent.mkdir(parents=True)
    netlist.write_text("module bucketphase_logic; endmodule\n")
    os.utime(source, (1000, 1000))
    os.utime(netlist, (2000, 2000))
    assert not flow.stale(tmp_path / "work", [source])

    os.utime(source, (3000, 3000))
    assert flow.stale(tmp_path / "work", [source])


def test_missing_flow_input_fails(tmp_path):
    netlist = tmp_path / "work" / "results" / DESIGN / flow.NETLIST
    netlist.parent.mkdir(parents=True)
    netlist.write_text("module bucketphase_logic; endmodule\n")

    with pytest.raises(flow.ReportError, match="no flow input"):
        flow.stale(tmp_path / "work", [tmp_path / "absent.sv"])
