"""Flow bench: reading the final reports of both tops"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
CLOCKS = {"tx": "clk_tx_word", "rx": "clk_word"}
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
import run  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def top(name):
    found = figures.corner_slacks(case(f"corners_{name}.rpt"))
    found.update(figures.route_figures(case(f"route_{name}.log")))
    found.update(figures.sdc_figures(case(f"final_{name}.sdc"), CLOCKS[name]))
    return found


def test_corner_report_is_read():
    slacks = figures.corner_slacks(case("corners_rx.rpt"))
    assert slacks == {"setup_slack_slow_ns": 0.4107, "hold_slack_slow_ns": 0.2205,
                      "setup_slack_cold_ns": 0.1893, "hold_slack_cold_ns": 0.2410,
                      "setup_slack_fast_ns": 3.0106, "hold_slack_fast_ns": 0.0608}


def test_route_log_is_read():
    route = figures.route_figures(case("route_rx.log"))
    # the last of several detailed-route passes counts
    assert route["drc_violations"] == 3
    assert route["antenna_violations"] == 2
    assert route["cell_area_um2"] == 248731
    assert route["utilisation_pct"] == 58


def test_sdc_is_read():
    sdc = figures.sdc_figures(case("final_tx.sdc"), "clk_tx_word")
    assert sdc["period_ns"] == pytest.approx(13.333)
    assert sdc["derate_pct"] == pytest.approx(5.0)
    # a weaker late derate is the one reported
    weak = case("final_tx.sdc").replace("-late 1.0500", "-late 1.0200")
    assert figures.sdc_figures(weak, "clk_tx_word")["derate_pct"] == pytest.approx(2.0)


def test_worst_is_picked_in_both_orders():
    tx, rx = top("tx"), top("rx")
    for tops in ({"benilo_tx": tx, "benilo_rx": rx}, {"benilo_rx": rx, "benilo_tx": tx}):
        bench = figures.combine(tops)
        # setup is worst at the cold corner of benilo_rx, hold at the hot one of benilo_tx
        assert bench["setup_slack_slow_ns"] == 0.1893
        assert bench["hold_slack_slow_ns"] == 0.1502
        assert bench["setup_slack_fast_ns"] == 3.0106
        assert bench["hold_slack_fast_ns"] == 0.0608
        assert bench["period_ns"] == pytest.approx(13.333)
        assert bench["derate_pct"] == pytest.approx(5.0)
        assert bench["drc_violations"] == 3
        assert bench["antenna_violations"] == 2
        assert bench["core_area_um2"] == 248731 + 36575


@pytest.mark.parametrize("section", ["== slow setup", "== cold hold", "== fast hold"])
def test_missing_corner_section_fails(section):
    text = case("corners_tx.rpt")
    lines = text.splitlines()
    index = lines.index(section)
    del lines[index:index + 2]
    with pytest.raises(figures.ReportError):
        figures.corner_slacks("\n".join(lines))


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.4107", "worst slack max INF"),
    ("worst slack min 0.0608", "worst slack max 0.0608"),
    ("worst slack min 0.2205", "worst slack min 0.2205 ns"),
])
def test_garbled_corner_line_fails(old, new):
    text = case("corners_rx.rpt")
    assert old in text
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(text.replace(old, new))


@pytest.mark.parametrize("line", ["Number of violations", "ANT-0002", "Design area"])
def test_missing_route_figure_fails(line):
    text = "\n".join(row for row in case("route_rx.log").splitlines() if line not in row)
    with pytest.raises(figures.ReportError):
        figures.route_figures(text)


def test_garbled_route_line_fails():
    text = case("route_rx.log").replace("Number of violations = 3.", "Number of violations = x3.")
    with pytest.raises(figures.ReportError):
        figures.route_figures(text)


def test_missing_derate_or_clock_fails():
    text = case("final_tx.sdc")
    no_early = "\n".join(row for row in text.splitlines() if "-early" not in row)
    with pytest.raises(figures.ReportError):
        figures.sdc_figures(no_early, "clk_tx_word")
    with pytest.raises(figures.ReportError):
        figures.sdc_figures(text, "clk_word")
    with pytest.raises(figures.ReportError):
        figures.sdc_figures(text.replace("-late 1.0500", "-late 1.05x"), "clk_tx_word")


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(figures.ReportError, match="is missing"):
        run.read_top("benilo_tx", tmp_path)


def flow_tree(tmp_path, name, top):
    """A flow folder holding one top's report files, the fast corner in a file of its own."""
    base = Path("sky130hd") / top / "base"
    reports = tmp_path / top / "reports" / base
    logs = tmp_path / top / "logs" / base
    results = tmp_path / top / "results" / base
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    text = case(f"corners_{name}.rpt")
    index = text.index("== fast setup")
    (reports / "6_corners.rpt").write_text(text[:index])
    (reports / "6_fast.rpt").write_text(text[index:])
    (reports / "6_fast_clocks.rpt").write_text(case(f"fast_clocks_{name}.rpt"))
    (logs / "5_2_route.log").write_text(case(f"route_{name}.log"))
    (results / "6_final.sdc").write_text(case(f"final_{name}.sdc"))
    return reports


def test_top_is_read_from_its_flow_folder(tmp_path):
    flow_tree(tmp_path, "rx", "benilo_rx")
    assert run.read_top("benilo_rx", tmp_path) == top("rx")


def test_missing_fast_corner_report_fails(tmp_path):
    reports = flow_tree(tmp_path, "rx", "benilo_rx")
    (reports / "6_fast.rpt").unlink()
    with pytest.raises(figures.ReportError, match="6_fast.rpt is missing"):
        run.read_top("benilo_rx", tmp_path)


def test_fast_clocks_are_read():
    assert figures.clock_periods(case("fast_clocks_rx.rpt")) == {
        "clk_word": 6.0, "clk_fwd": 1.667, "clk_fwd_half": 3.334}
    run.check_fast_period("benilo_rx", case("fast_clocks_rx.rpt"))
    run.check_fast_period("benilo_tx", case("fast_clocks_tx.rpt"))


@pytest.mark.parametrize("top, old, new", [
    ("benilo_rx", "clk_word 6.0000", "clk_word 10.8000"),
    ("benilo_tx", "clk_tx_word 13.3330", "clk_tx_word 6.0000"),
])
def test_fast_corner_at_another_period_fails(top, old, new):
    name = top.split("_")[1]
    text = case(f"fast_clocks_{name}.rpt")
    assert old in text
    with pytest.raises(figures.ReportError, match="timed"):
        run.check_fast_period(top, text.replace(old, new))


@pytest.mark.parametrize("text", [
    "",
    "clock clk_fwd 1.6670\n",
    "clock clk_word 6.0000 ns\n",
    "clock clk_word 6.0000\nclock clk_word 6.0000\n",
])
def test_missing_or_garbled_fast_period_fails(text):
    with pytest.raises(figures.ReportError):
        run.check_fast_period("benilo_rx", text)


def test_missing_fast_clock_report_fails(tmp_path):
    reports = flow_tree(tmp_path, "rx", "benilo_rx")
    (reports / "6_fast_clocks.rpt").unlink()
    with pytest.raises(figures.ReportError, match="6_fast_clocks.rpt is missing"):
        run.read_top("benilo_rx", tmp_path)


def test_wrong_fast_period_fails_the_top(tmp_path):
    reports = flow_tree(tmp_path, "tx", "benilo_tx")
    (reports / "6_fast_clocks.rpt").write_text("clock clk_tx_word 6.0000\n")
    with pytest.raises(figures.ReportError, match="not 13.333 ns"):
        run.read_top("benilo_tx", tmp_path)


COPIES = {"step_lane_q": 6, "coarse_lane_q": 3, "check_aligned_lane_q": 3}


def netlist(tmp_path, text):
    path = tmp_path / "1_2_yosys.v"
    path.write_text(text)
    return path


def test_kept_copies_are_counted(tmp_path):
    names = [*COPIES, "fine_left_lane_q", "fine_right_lane_q"]
    # the merged set keeps one flop, and a register that is not there counts none
    assert figures.kept_flops(case("synth_copies.v"), "benilo_rx", names) == {
        **COPIES, "fine_left_lane_q": 1, "fine_right_lane_q": 0}
    path = netlist(tmp_path, case("synth_copies.v"))
    assert run.check_copies("benilo_rx", path, COPIES) == COPIES


@pytest.mark.parametrize("name, expected", [("fine_left_lane_q", 3), ("step_lane_q", 7),
                                            ("coarse_lane_q", 2)])
def test_set_of_other_size_fails(tmp_path, name, expected):
    path = netlist(tmp_path, case("synth_copies.v"))
    with pytest.raises(figures.ReportError, match=name):
        run.check_copies("benilo_rx", path, {**COPIES, name: expected})


@pytest.mark.parametrize("old, new", [
    (".Q(\\u_eye_search.coarse_lane_q[1] ),", ".Q(\\u_eye_search.coarse_lane_q[1] ,"),
    ("  sky130_fd_sc_hd__dfrtp_1 _2041_ (", "  sky130_fd_sc_hd__dfrtp_1 _2041_"),
    ("endmodule", ""),
    ("module benilo_rx(", "module benilo_tx("),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = case("synth_copies.v")
    assert old in text
    with pytest.raises(figures.ReportError):
        run.check_copies("benilo_rx", netlist(tmp_path, text.replace(old, new)), COPIES)


def test_cut_or_missing_netlist_fails(tmp_path):
    text = case("synth_copies.v")
    cut = text[:text.index("    .RESET_B", text.index("coarse_lane_q[2]"))]
    with pytest.raises(figures.ReportError, match="cut short"):
        run.check_copies("benilo_rx", netlist(tmp_path, cut), COPIES)
    with pytest.raises(figures.ReportError, match="no flop"):
        run.check_copies("benilo_tx", netlist(tmp_path, "module benilo_tx(a);\nendmodule\n"), {})
    with pytest.raises(figures.ReportError, match="is missing"):
        run.check_copies("benilo_rx", tmp_path / "absent.v", COPIES)


def test_every_kept_register_has_a_count():
    keep = (ROOT / "flow" / "keep.tcl").read_text()
    names = set(re.findall(r"^setattr -set keep 1 c:\*(\w+)\*$", keep, re.M))
    counted = {name for kept in run.KEPT.values() for name in kept}
    assert names and names == counted
    assert run.KEPT["benilo_rx"]["step_lane_q"] == 85
    assert run.KEPT["benilo_rx"]["state_lane_q"] == 68
