"""Figures of the logic's OpenROAD flow, read from the reports of its tools."""

import re
from pathlib import Path


class ReportError(ValueError):
    """A report that is missing, cut short or says something that no figure can be taken from."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")
SETUP_WARNING = re.compile(r"^Warning: There (?:are|is) \d+ ")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")

# flow/ctrl_sta.tcl prints every check type of report_check_types, violators only, between
# these two lines. With nothing violated, OpenSTA prints an empty path table and no other line.
VIOLATORS_BEGIN = "== violators"
VIOLATORS_END = "== end of violators"
EMPTY_PATH_TABLE = "No paths found."
CLEAN_LINES = [re.compile(r"^Group\s+Slack$"), re.compile(r"^-+$"), re.compile(r"^No paths found\.$")]


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def number(word, where):
    if not re.fullmatch(NUMBER, word):
        raise ReportError(f"{where}: '{word}' is not a number")
    return float(word)


def worst_slack(path, check):
    """Worst slack in ns of one check ("max" for setup, "min" for hold) from an OpenSTA report.

    The report must show every driver annotated with parasitics and a clean check_setup,
    because a slack taken without wires or with a port left unconstrained is no sign-off figure.
    """
    if check not in ("max", "min"):
        raise ValueError(f"check is 'max' or 'min', not {check!r}")
    lines = read_text(path).splitlines()

    for line in lines:
        if SETUP_WARNING.match(line) or line.startswith("Error"):
            raise ReportError(f"{path}: {line.strip()}")

    annotation = {}
    for line in lines:
        found = ANNOTATION.match(line)
        if found:
            annotation[found.group(2)] = int(found.group(1))
    if set(annotation) != {"unannotated", "partially unannotated"}:
        raise ReportError(f"{path} has no parasitic annotation report")
    if any(annotation.values()):
        raise ReportError(f"{path}: {annotation['unannotated']} drivers unannotated and "
                          f"{annotation['partially unannotated']} partially")

    values = []
    for line in lines:
        found = WORST_SLACK.match(line)
        if found and found.group(1) == check:
            values.append(number(found.group(2), path))
    if len(values) != 1:
        raise ReportError(f"{path} holds {len(values)} 'worst slack {check}' lines, not one")
    return values[0]


def violators(path):
    """Lines of the violator section of an OpenSTA report that are not its empty path table.

    Each is a violation (a path group with its slack, or a slew, capacitance, fanout, pulse
    width, period or skew check), or a line that this reader does not know, and both must fail.
    """
    lines = [line.strip() for line in read_text(path).splitlines()]
    begins = [index for index, line in enumerate(lines) if line == VIOLATORS_BEGIN]
    ends = [index for index, line in enumerate(lines) if line == VIOLATORS_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ReportError(f"{path} has {len(begins)} starts and {len(ends)} ends of the violator "
                          f"section, not one whole section")
    section = [line for line in lines[begins[0] + 1:ends[0]] if line]
    found = [line for line in section if not any(pattern.match(line) for pattern in CLEAN_LINES)]
    if not found and EMPTY_PATH_TABLE not in section:
        raise ReportError(f"{path}: the violator section holds no path table")
    return found


def corner_slack(path):
    """Worst setup and hold slack in ns of one corner's report, which must list no violator."""
    listed = violators(path)
    if listed:
        raise ReportError(f"{path} lists {len(listed)} violator lines: " + " | ".join(listed[:4]))
    flagged = [line.strip() for line in read_text(path).splitlines() if "VIOLATED" in line]
    if flagged:
        raise ReportError(f"{path}: {flagged[0]}")
    return worst_slack(path, "max"), worst_slack(path, "min")


def timing_figures(reports):
    """Setup and hold slack of each corner and the worst of each, from {corner: report}."""
    if not reports:
        raise ReportError("no timing report was given")
    setup, hold = {}, {}
    for corner, path in reports.items():
        setup[corner], hold[corner] = corner_slack(path)
    figures = [("setup_slack_ns", min(setup.values())), ("hold_slack_ns", min(hold.values()))]
    figures += [(f"setup_slack_{corner}_ns", value) for corner, value in setup.items()]
    figures += [(f"hold_slack_{corner}_ns", value) for corner, value in hold.items()]
    return figures


def route_violations(log_path, drc_path):
    """Detailed-route violations after the last iteration.

    The router's log gives the count and its DRC report lists each violation, and the two must agree.
    """
    counts = []
    for line in read_text(log_path).splitlines():
        found = ROUTE_VIOLATIONS.search(line)
        if found:
            counts.append(found.group(1))
    if not counts:
        raise ReportError(f"{log_path} has no violation count of the detailed router")
    count = number(counts[-1], log_path)
    if count != int(count) or count < 0:
        raise ReportError(f"{log_path}: {counts[-1]} is not a count")

    drc_path = Path(drc_path)
    if not drc_path.is_file():
        raise ReportError(f"{drc_path} is missing")
    listed = sum(1 for line in drc_path.read_text(errors="replace").splitlines()
                 if line.strip().startswith("violation type:"))
    if listed != count:
        raise ReportError(f"{log_path} counts {int(count)} violations but {drc_path} lists {listed}")
    return int(count)
