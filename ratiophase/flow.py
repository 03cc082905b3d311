"""Flow command bench: phase_ctrl through the stock OpenROAD flow, its slack and violations, and its output delays."""

import argparse
import os
import re
import subprocess
import sys

SCRIPT = "flow/openroad.sh"
RESULTS = os.path.join("ihp-sg13g2", "phase_ctrl", "base")
FINAL_CHECKS = "6_final_checks.rpt"
FINISH = "6_finish.rpt"
ROUTE_DRC = "5_route_drc.rpt"
ROUTE_LOG = "5_2_route.log"
CPU_TIME = "cpu_time.txt"
DELAY_SCRIPT = "flow/output_delay.tcl"

CORNERS = ("slow", "fast")
PATH_TYPES = {"setup": "max", "hold": "min"}
FINISH_COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")

# the Liberty of each corner that the whole-circuit decks take the controller's delay from
STDLIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
DELAY_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# every output that a register drives; the odd selects of A and the even ones of B are tied off
DRIVEN_OUTPUTS = (["upd"] + [f"steer[{bit}]" for bit in range(11)]
                  + [f"sel_a[{bit}]" for bit in (0, 2, 4, 6)] + [f"sel_b[{bit}]" for bit in (1, 3, 5, 7)])

SECTION = re.compile(r"^==== (.+?)\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
ANTENNAS = re.compile(r"^antenna net violations (\d+)\s*$")
DRC_LOG = re.compile(r"Number of violations = (\d+)\.\s*$")
COUNT = re.compile(r"^(\d+)$")


class ReportError(Exception):
    pass


def sections(text):
    """{title: lines} of a report cut at its '==== title' lines."""
    found = {}
    lines = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            title = match.group(1)
            if title in found:
                raise ReportError(f"section '{title}' twice")
            lines = found[title] = []
        elif lines is not None:
            lines.append(line)
        elif line.strip():
            raise ReportError(f"text ahead of the first section: {line.strip()}")
    return found


def worst_slack(lines, corner, check):
    """Worst slack over one section's paths, each of which must be of this corner and check."""
    title = f"{corner} {check}"
    starts = corners = types = 0
    slacks = []
    for line in lines:
        words = line.split()
        if line.startswith("Startpoint:"):
            starts += 1
        elif line.startswith("Corner:"):
            if words != ["Corner:", corner]:
                raise ReportError(f"{title}: a path of another corner ({line.strip()})")
            corners += 1
        elif line.startswith("Path Type:"):
            if words != ["Path", "Type:", PATH_TYPES[check]]:
                raise ReportError(f"{title}: a path of another check ({line.strip()})")
            types += 1
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"{title}: unread slack line: {line.strip()}")
            value = float(match.group(1))
            met = match.group(2) == "MET"
            if (met and value < 0) or (not met and value > 0):
                raise ReportError(f"{title}: slack {value} marked {match.group(2)}")
            slacks.append(value)
    if not slacks:
        raise ReportError(f"{title}: no path")
    if not starts == corners == types == len(slacks):
        raise ReportError(f"{title}: {starts} paths with {corners} corners, "
                          f"{types} path types and {len(slacks)} slacks")
    return min(slacks)


def final_checks(text):
    """({corner: {check: worst slack}}, antenna violations) of the final checks report."""
    found = sections(text)
    slacks = {}
    for corner in CORNERS:
        for check in PATH_TYPES:
            title = f"{corner} {check}"
            if title not in found:
                raise ReportError(f"no section '{title}'")
            slacks.setdefault(corner, {})[check] = worst_slack(found.pop(title), corner, check)

    if "antennas" not in found:
        raise ReportError("no section 'antennas'")
    counts = []
    for line in found.pop("antennas"):
        if not line.strip():
            continue
        match = ANTENNAS.match(line)
        if not match:
            raise ReportError(f"antennas: unread line: {line.strip()}")
        counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise ReportError(f"antennas: {len(counts)} counts")

    if found:
        raise ReportError(f"unexpected sections: {', '.join(found)}")
    return slacks, counts[0]


def finish_counts(text):
    """{name: count} of the violation counts at the end of the finish report."""
    counts = {}
    for name in FINISH_COUNTS:
        pattern = re.compile(rf"^{name} violation count (.*)$")
        values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
        if len(values) != 1:
            raise ReportError(f"finish report: {len(values)} lines of the {name} violation count")
        if not COUNT.match(values[0]):
            raise ReportError(f"finish report: {name} violation count '{values[0]}'")
        counts[name] = int(values[0])
    return counts


def drc_markers(text):
    """Number of markers in the detailed router's DRC report."""
    markers = bounds = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if markers != bounds:
                raise ReportError("DRC report: a marker without its box")
            markers += 1
        elif line.startswith("\tsrcs:") and markers:
            continue
        elif line.startswith("\tbbox = (") and " on Layer " in line and markers == bounds + 1:
            bounds += 1
        else:
            raise ReportError(f"DRC report: unread line: {line.strip()}")
    if markers != bounds:
        raise ReportError("DRC report: a marker without its box")
    return markers


def router_count(text):
    """The detailed router's last count of violations in its log."""
    counts = [int(match.group(1)) for match in map(DRC_LOG.search, text.splitlines()) if match]
    if not counts:
        raise ReportError("route log: no count of violations")
    return counts[-1]


def output_delays(text):
    """(earliest, latest) arrival in ns over the driven outputs, from the output delay script's report.

    Each driven output must appear once as min and once as max, and nothing else may follow the
    unit line.
    """
    lines = text.splitlines()
    units = [index for index, line in enumerate(lines) if line.startswith("unit ")]
    if len(units) != 1:
        raise ReportError(f"output delays: {len(units)} unit lines")
    if lines[units[0]].split() != ["unit", "1ns"]:
        raise ReportError(f"output delays: time unit '{lines[units[0]]}'")
    found = {"min": {}, "max": {}}
    for line in lines[units[0] + 1:]:
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in found:
            raise ReportError(f"output delays: unread line: {line.strip()}")
        side, port, value = words
        if port in found[side]:
            raise ReportError(f"output delays: {side} {port} twice")
        try:
            found[side][port] = float(value)
        except ValueError as error:
            raise ReportError(f"output delays: {side} {port} is {value}") from error
    for side, arrivals in found.items():
        if sorted(arrivals) != sorted(DRIVEN_OUTPUTS):
            raise ReportError(f"output delays: {side} arrivals for {', '.join(sorted(arrivals)) or 'no port'}")
        if not all(0 < value < 10 for value in arrivals.values()):
            raise ReportError(f"output delays: {side} arrival out of range")
    return min(found["min"].values()), max(found["max"].values())


def delay_include(delays):
    """Deck lines with each corner's latest controller delay, and the earliest in a comment."""
    lines = ["* clock-to-output delay of the routed phase_ctrl, the latest arrival over its outputs",
             "* generated by python3 -m ratiophase.flow --delays from the flow run beside it, do not edit",
             "* earliest arrivals: " + ", ".join(f"{corner} {early:.3f} ns" for corner, (early, _) in delays.items())]
    values = " ".join(f"controller_delay_{corner}={late:.3f}n" for corner, (_, late) in delays.items())
    return "\n".join(lines + [f".param {values}"]) + "\n"


def measure_delays(work):
    """{corner: (earliest, latest)} of the routed block in work, one OpenSTA run a Liberty."""
    delays = {}
    for corner, name in DELAY_LIBERTY.items():
        environment = dict(os.environ, LIBERTY=os.path.join(STDLIB, name),
                           RESULTS=os.path.join(work, "results", RESULTS))
        done = subprocess.run(["sta", "-no_init", "-exit", DELAY_SCRIPT], env=environment,
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise ReportError(f"{DELAY_SCRIPT} at {corner}: exit {done.returncode}: {done.stderr.strip()}")
        delays[corner] = output_delays(done.stdout)
    return delays


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def figures(work):
    """Violations and the worst slack at each corner of the flow run in work."""
    reports = os.path.join(work, "reports", RESULTS)
    slacks, antennas = final_checks(read(os.path.join(reports, FINAL_CHECKS)))
    counts = finish_counts(read(os.path.join(reports, FINISH)))

    # The DRC report is empty for a clean block, so the router's log must give the same count.
    markers = drc_markers(read(os.path.join(reports, ROUTE_DRC)))
    logged = router_count(read(os.path.join(work, "logs", RESULTS, ROUTE_LOG)))
    if markers != logged:
        raise ReportError(f"{markers} markers in the DRC report, but the router counted {logged}")

    parts = {"routing DRC": markers, "antenna": antennas, **counts}
    return {
        "violations": sum(parts.values()),
        "parts": parts,
        "slacks": slacks,
        "slack_slow_ns": min(slacks["slow"].values()),
        "slack_fast_ns": min(slacks["fast"].values()),
    }


def cpu_seconds(work):
    fields = read(os.path.join(work, CPU_TIME)).split()
    try:
        user, system = float(fields[-3]), float(fields[-2])
    except (IndexError, ValueError) as error:
        raise ReportError(f"{CPU_TIME}: unread time") from error
    return user + system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow"),
                        help="run folder of the flow")
    parser.add_argument("--read", action="store_true",
                        help="read the reports of an earlier run instead of running the flow")
    parser.add_argument("--delays", metavar="DECK",
                        help="write each corner's controller delay into this deck include")
    args = parser.parse_args(argv)

    try:
        if not args.read:
            done = subprocess.run(["bash", SCRIPT, args.work])
            if done.returncode != 0:
                raise ReportError(f"{SCRIPT} exited with {done.returncode}")
        result = figures(args.work)
        seconds = cpu_seconds(args.work)
        delays = measure_delays(args.work)
        if args.delays:
            with open(args.delays, "w") as handle:
                handle.write(delay_include(delays))
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print("* " + ", ".join(f"{name} {count}" for name, count in result["parts"].items()))
    for corner, checks in result["slacks"].items():
        print(f"* {corner} corner: setup slack {checks['setup']:.4f} ns, "
              f"hold slack {checks['hold']:.4f} ns")
    print(f"* flow CPU time {seconds:.1f} s")
    print("* clock to outputs: " + ", ".join(f"{corner} {early:.3f} to {late:.3f} ns"
                                             for corner, (early, late) in delays.items()))
    print(f"violations = {result['violations']}")
    print(f"slack_slow_ns = {result['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
