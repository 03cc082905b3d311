import os
import shutil

import pytest

from ratiophase import flow

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swap_sections(text, first, second):
    """The report with two of its sections traded in place."""
    found = flow.sections(text)
    order = list(found)
    a, b = order.index(first), order.index(second)
    order[a], order[b] = order[b], order[a]
    return "".join(f"\n==== {title}\n" + "\n".join(found[title]) + "\n" for title in order)


def drop_section(text, title):
    found = flow.sections(text)
    return "".join(f"\n==== {name}\n" + "\n".join(lines) + "\n"
                   for name, lines in found.items() if name != title)


# worst slack at each corner

def test_known_slacks_and_antennas():
    slacks, antennas = flow.final_checks(case("final_checks.rpt"))
    assert slacks == {"slow": {"setup": 0.5101, "hold": 0.2068},
                      "fast": {"setup": -0.0312, "hold": 0.0563}}
    assert antennas == 1


def test_worst_path_first_or_last_in_a_section():
    # slow setup has its worst path last, fast setup its worst path first
    found = flow.sections(case("final_checks.rpt"))
    assert flow.worst_slack(found["slow setup"], "slow", "setup") == 0.5101
    assert flow.worst_slack(found["fast setup"], "fast", "setup") == -0.0312


def test_corners_in_either_order():
    text = swap_sections(case("final_checks.rpt"), "slow setup", "fast setup")
    text = swap_sections(text, "slow hold", "fast hold")
    slacks, _ = flow.final_checks(text)
    assert slacks["slow"] == {"setup": 0.5101, "hold": 0.2068}
    assert slacks["fast"] == {"setup": -0.0312, "hold": 0.0563}


def test_missing_section_fails():
    for title in ("fast hold", "slow setup", "antennas"):
        with pytest.raises(flow.ReportError, match="no section"):
            flow.final_checks(drop_section(case("final_checks.rpt"), title))


def test_garbled_slack_fails():
    text = case("final_checks.rpt").replace("0.2068   slack (MET)", "0.2O68   slack (MET)")
    with pytest.raises(flow.ReportError, match="unread slack"):
        flow.final_checks(text)


def test_slack_against_its_verdict_fails():
    text = case("final_checks.rpt").replace("-0.0312   slack (VIOLATED)", "0.0312   slack (VIOLATED)")
    with pytest.raises(flow.ReportError, match="marked VIOLATED"):
        flow.final_checks(text)


def test_path_of_the_other_corner_fails():
    found = flow.sections(case("final_checks.rpt"))
    with pytest.raises(flow.ReportError, match="another corner"):
        flow.worst_slack(found["fast hold"], "slow", "hold")


def test_hold_path_in_a_setup_section_fails():
    found = flow.sections(case("final_checks.rpt"))
    with pytest.raises(flow.ReportError, match="another check"):
        flow.worst_slack(found["slow hold"], "slow", "setup")


def test_section_without_paths_fails():
    found = flow.sections(case("final_checks.rpt"))
    with pytest.raises(flow.ReportError, match="no path"):
        flow.worst_slack(["No paths found."], "slow", "hold")
    truncated = found["slow hold"][:-4]
    with pytest.raises(flow.ReportError, match="no path"):
        flow.worst_slack(truncated, "slow", "hold")


def test_path_without_slack_fails():
    lines = flow.sections(case("final_checks.rpt"))["slow setup"]
    cut = lines.index("             1.0510   slack (MET)")
    with pytest.raises(flow.ReportError, match="2 paths"):
        flow.worst_slack(lines[:cut] + lines[cut + 1:], "slow", "setup")


def test_repeated_section_fails():
    text = case("final_checks.rpt")
    with pytest.raises(flow.ReportError, match="twice"):
        flow.final_checks(text + "\n==== fast hold\n")


def test_garbled_antenna_count_fails():
    text = case("final_checks.rpt").replace("antenna net violations 1", "antenna net violations one")
    with pytest.raises(flow.ReportError, match="antennas"):
        flow.final_checks(text)


# violation counts

def test_known_finish_counts():
    assert flow.finish_counts(case("finish.rpt")) == {
        "max slew": 2, "max fanout": 0, "max cap": 1, "setup": 1, "hold": 0}


def test_missing_or_garbled_finish_count_fails():
    text = case("finish.rpt")
    with pytest.raises(flow.ReportError, match="max cap"):
        flow.finish_counts(text.replace("max cap violation count 1\n", ""))
    with pytest.raises(flow.ReportError, match="hold violation count '0.5'"):
        flow.finish_counts(text.replace("hold violation count 0", "hold violation count 0.5"))
    with pytest.raises(flow.ReportError, match="2 lines"):
        flow.finish_counts(text + "setup violation count 1\n")


def test_drc_markers_and_router_count():
    assert flow.drc_markers(case("route_drc.rpt")) == 3
    assert flow.drc_markers("") == 0
    assert flow.router_count(case("route.log")) == 3


def test_garbled_drc_report_fails():
    text = case("route_drc.rpt")
    with pytest.raises(flow.ReportError, match="unread line"):
        flow.drc_markers(text.replace("violation type:", "violation kind:", 1))
    cut = text.replace("\tbbox = (61.3400, 39.5800) - (61.5450, 39.7550) on Layer Metal3\n", "")
    with pytest.raises(flow.ReportError, match="without its box"):
        flow.drc_markers(cut)


def test_route_log_without_count_fails():
    with pytest.raises(flow.ReportError, match="no count"):
        flow.router_count("[INFO DRT-0198] Complete detail routing.\n")


# a whole run folder

def run_folder(root):
    reports = root / "reports" / flow.RESULTS
    logs = root / "logs" / flow.RESULTS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "final_checks.rpt"), reports / flow.FINAL_CHECKS)
    shutil.copy(os.path.join(CASES, "finish.rpt"), reports / flow.FINISH)
    shutil.copy(os.path.join(CASES, "route_drc.rpt"), reports / flow.ROUTE_DRC)
    shutil.copy(os.path.join(CASES, "route.log"), logs / flow.ROUTE_LOG)
    return reports, logs


def test_figures_of_a_run(tmp_path):
    run_folder(tmp_path)
    result = flow.figures(str(tmp_path))
    # 3 DRC markers, 1 antenna, 2 slew, 1 capacitance and 1 setup
    assert result["violations"] == 8
    assert result["slack_slow_ns"] == 0.2068
    assert result["slack_fast_ns"] == -0.0312


def test_missing_report_fails(tmp_path):
    reports, _ = run_folder(tmp_path)
    (reports / flow.FINISH).unlink()
    with pytest.raises(flow.ReportError, match=flow.FINISH):
        flow.figures(str(tmp_path))


def test_drc_report_against_router_count_fails(tmp_path):
    reports, _ = run_folder(tmp_path)
    (reports / flow.ROUTE_DRC).write_text("")
    with pytest.raises(flow.ReportError, match="router counted 3"):
        flow.figures(str(tmp_path))


def test_cpu_seconds(tmp_path):
    (tmp_path / flow.CPU_TIME).write_text("62.60 12.49 78.18\n")
    assert flow.cpu_seconds(str(tmp_path)) == pytest.approx(75.09)
    (tmp_path / flow.CPU_TIME).write_text("Command exited with non-zero status 2\n")
    with pytest.raises(flow.ReportError):
        flow.cpu_seconds(str(tmp_path))


# clock-to-output delays of the routed block

def delay_lines(text):
    lines = text.splitlines()
    unit = lines.index("unit 1ns")
    return lines[:unit + 1], lines[unit + 1:]


def test_known_earliest_and_latest_output_delay():
    assert flow.output_delays(case("output_delay.txt")) == (0.735104, 0.903387)


def test_output_delays_in_either_order():
    head, body = delay_lines(case("output_delay.txt"))
    assert flow.output_delays("\n".join(head + body[::-1])) == (0.735104, 0.903387)


def test_earliest_is_a_min_arrival_and_latest_a_max_arrival():
    head, body = delay_lines(case("output_delay.txt"))
    swapped = [("max" + line[3:]) if line.startswith("min") else ("min" + line[3:]) for line in body]
    early, late = flow.output_delays("\n".join(head + swapped))
    assert early > 0.8 and late < 0.8


@pytest.mark.parametrize("change, message", [
    (lambda body: [line for line in body if "sel_a[4]" not in line or line.startswith("max")], "min arrivals"),
    (lambda body: body + [body[0]], "twice"),
    (lambda body: [line.replace("0.903387", "0.9o3") for line in body], "is 0.9o3"),
    (lambda body: body + ["max steer[3]"], "unread line"),
    (lambda body: body + ["min sel_a[1] 0.5"], "min arrivals"),
    (lambda body: [line.replace("0.903387", "-0.9") for line in body], "out of range"),
])
def test_incomplete_or_garbled_output_delays_fail(change, message):
    head, body = delay_lines(case("output_delay.txt"))
    with pytest.raises(flow.ReportError, match=message):
        flow.output_delays("\n".join(head + change(body)))


@pytest.mark.parametrize("unit", ["unit 1ps", ""])
def test_output_delays_need_the_unit_in_ns(unit):
    head, body = delay_lines(case("output_delay.txt"))
    with pytest.raises(flow.ReportError):
        flow.output_delays("\n".join(head[:-1] + [unit] + body))


def test_delay_include_takes_each_corner_latest_arrival():
    text = flow.delay_include({"slow": (0.735, 0.903), "typ": (0.46, 0.568), "fast": (0.308, 0.38)})
    assert text.splitlines()[-1] == ".param controller_delay_slow=0.903n controller_delay_typ=0.568n controller_delay_fast=0.380n"
    assert "slow 0.735 ns" in text and text.startswith("* ")
