import re
from pathlib import Path

import pytest

from algebraicref.benches import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def report(setup, hold, hold_first=False):
    checks = [("hold", hold), ("setup", setup)] if hold_first else [("setup", setup), ("hold", hold)]
    return "output sel_vn\n" + "".join(f"{check} sel_vn {value}\n" for check, value in checks)


# timing report

def test_known_report():
    slacks = flow.worst_slacks(case("flow_sta.txt"))
    assert slacks["setup"] == pytest.approx(38.412846, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.172751, abs=1e-6)
    assert flow.worst_slack(slacks) == pytest.approx(0.172751, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    slacks = flow.worst_slacks(case("flow_sta_negative.txt"))
    assert flow.worst_slack(slacks) == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("hold_first", [False, True])
@pytest.mark.parametrize("setup, hold, worst", [(0.8, 2.5, 0.8), (2.5, 0.8, 0.8)])
def test_worst_of_setup_and_hold(setup, hold, worst, hold_first):
    slacks = flow.worst_slacks(report(setup, hold, hold_first))
    assert slacks == {"setup": setup, "hold": hold}
    assert flow.worst_slack(slacks) == worst


def test_worst_output_in_either_order():
    lines = case("flow_sta.txt").splitlines(keepends=True)
    blocks = ["".join(lines[start:start + 3]) for start in range(0, len(lines), 3)]
    assert flow.worst_slacks("".join(reversed(blocks))) == flow.worst_slacks("".join(blocks))


@pytest.mark.parametrize("name, message", [
    ("flow_sta_garbled.txt", "not understood"),
    ("flow_sta_untimed.txt", "no hold path to trim_on[1]"),
    ("flow_sta_infinite.txt", "not a timed path"),
    ("flow_sta_huge.txt", "not a timed path"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(flow.FlowError, match=re.escape(message)):
        flow.worst_slacks(case(name))


@pytest.mark.parametrize("text", [
    "",
    "setup sel_vn 1.0\n",
    "output sel_vn\nsetup sel_vn 1.0\nsetup sel_vn 2.0\nhold sel_vn 1.0\n",
    "output sel_vn\nsetup sel_vn 1.0 ns\nhold sel_vn 1.0\n",
    "output sel_vn\nsetup sel_vn nan\nhold sel_vn 1.0\n",
])
def test_malformed_timing_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# violations

def test_route_violations_sum_drc_and_antenna_nets():
    assert flow.route_violations(case("flow_route.json")) == 5


@pytest.mark.parametrize("name", ["flow_route_garbled.json", "flow_route_no_antenna.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


@pytest.mark.parametrize("text", ["[]", '{"detailedroute__route__drc_errors": -1, '
                                  '"detailedroute__antenna__violating__nets": 0}',
                                  '{"detailedroute__route__drc_errors": 1.5, '
                                  '"detailedroute__antenna__violating__nets": 0}'])
def test_route_metrics_that_are_not_counts_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_drc_count():
    assert flow.drc_count(case("flow_drc_count.rpt")) == 4
    assert flow.drc_count("0\n") == 0


@pytest.mark.parametrize("text", ["", "four\n", "1 2\n", "-3\n"])
def test_bad_drc_count_fails(text):
    with pytest.raises(flow.FlowError):
        flow.drc_count(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_text(tmp_path / "6_drc_count.rpt")


# corner libraries and the cell under test

def test_corner_libraries():
    libraries = flow.corner_libraries(case("flow_report.log"))
    assert libraries == {"slow": "/kit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib",
                         "fast": "/kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"}


@pytest.mark.parametrize("drop, add", [
    ("read_liberty -corner fast", ""),
    ("", "read_liberty -corner slow /kit/lib/other.lib\n"),
])
def test_bad_corner_libraries_fail(drop, add):
    lines = [line for line in case("flow_report.log").splitlines(keepends=True)
             if not (drop and line.startswith(drop))]
    with pytest.raises(flow.FlowError):
        flow.corner_libraries("".join(lines) + add)


CELL = """* generated
.subckt ctrl vdd vss a y
Xbuf a vss vss vdd vdd y sky130_fd_sc_hd__buf_2

Cwire_y y vss 3f
.ends ctrl
"""


def test_subckt_lines_ignore_comments_and_continuations():
    wrapped = "* cells of the bench\n.subckt ctrl vdd vss\n+ a y\nXbuf a vss vss vdd vdd y\n" \
              "+ sky130_fd_sc_hd__buf_2\nCwire_y y vss 3f\n.ends ctrl\n"
    assert flow.subckt_lines(wrapped, "ctrl") == flow.subckt_lines(CELL, "ctrl")


def test_subckt_lines_see_a_swapped_pin():
    swapped = CELL.replace("Xbuf a vss", "Xbuf y vss").replace("vdd y sky130", "vdd a sky130")
    assert flow.subckt_lines(swapped, "ctrl") != flow.subckt_lines(CELL, "ctrl")


@pytest.mark.parametrize("text", ["", CELL.replace(".ends ctrl\n", ""), CELL + CELL])
def test_subckt_lines_need_exactly_one_cell(text):
    with pytest.raises(flow.FlowError):
        flow.subckt_lines(text, "ctrl")


# whole bench

def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    monkeypatch.setattr(flow, "FLOW_SCRIPT", Path("/bin/false"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert flow.main() != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "failed" in captured.err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert flow.main() != 0
    assert "=" not in capsys.readouterr().out
