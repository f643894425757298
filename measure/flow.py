# ----------------------------------------------------------------------------
# flow.py : detailed-route and slack reports of the controller flow
# ----------------------------------------------------------------------------

import re

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", re.M)
ROUTE_DONE  = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)

DRC_ENTRY   = re.compile(r"^violation type: \S", re.M)
DRC_BOX     = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$", re.M)

SLACK_LINE  = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
WORST_LINE  = re.compile(r"^worst slack (max|min) (.*)$", re.M)
FOUND_LINE  = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$")

# both sides are printed with four decimals
AGREEMENT_NS = 1e-4


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

def route_violations(log):
    """Violation count left by the last complete pass of the detailed router."""
    ends = [match.end() for match in ROUTE_DONE.finditer(log)]
    if not ends:
        raise ValueError("the route log has no completed detailed route")
    counts = [(match.start(), match[1].strip()) for match in ROUTE_COUNT.finditer(log)]
    if any(start > ends[-1] for start, _ in counts):
        raise ValueError("the route log has a detailed route pass after the last completed one")
    if not counts:
        raise ValueError("the route log has no violation count")
    text = counts[-1][1]
    if not re.fullmatch(r"\d+\.", text):
        raise ValueError(f"garbled violation count {text!r}")
    return int(text[:-1])


def drc_entries(report):
    """Number of violations listed in the router's DRC report."""
    entries = len(DRC_ENTRY.findall(report))
    boxes = len(DRC_BOX.findall(report))
    if entries != boxes:
        raise ValueError(f"the DRC report lists {entries} violations and {boxes} boxes")
    if not entries and report.strip():
        raise ValueError("the DRC report holds text but no violation")
    return entries


def route_figure(log, report):
    """Violation count, once the log and the DRC report agree."""
    count = route_violations(log)
    listed = drc_entries(report)
    if listed != count:
        raise ValueError(f"the route log counts {count} violations and the DRC report lists {listed}")
    return count


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def path_slacks(report):
    """Slack of every path in a report_checks report, in ns."""
    if "No paths found" in report:
        raise ValueError("the timing report found no paths")
    blocks = report.split("Startpoint:")[1:]
    if not blocks:
        raise ValueError("the timing report holds no path")

    slacks = []
    for block in blocks:
        lines = SLACK_LINE.findall(block)
        if len(lines) != 1:
            raise ValueError(f"a path in the timing report has {len(lines)} slack lines")
        text, verdict = lines[0]
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"garbled slack {text!r}") from None
        if (value < 0 and verdict == "MET") or (value > 0 and verdict == "VIOLATED"):
            raise ValueError(f"slack {text} is marked {verdict}")
        slacks.append(value)
    return slacks


def worst_slack(report):
    return min(path_slacks(report))


def reported_worst(log, side):
    """The timer's own worst slack for side max or min, from report_worst_slack."""
    found = [text.strip() for kind, text in WORST_LINE.findall(log) if kind == side]
    if len(found) != 1:
        raise ValueError(f"the timing log has {len(found)} worst {side} slack lines")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"garbled worst {side} slack {found[0]!r}") from None


def unannotated_drivers(log):
    """Driver pins that report_parasitic_annotation lists as wholly or partly unannotated."""
    lines = log.split("\n")
    pins, sections = [], 0
    for index, line in enumerate(lines):
        found = FOUND_LINE.match(line)
        if not found:
            continue
        sections += 1
        listed = []
        for follow in lines[index + 1:]:
            if not follow.startswith(" ") or not follow.strip():
                break
            listed.append(follow.strip())
        if len(listed) != int(found[1]):
            raise ValueError(f"the annotation report counts {found[1]} drivers and lists {len(listed)}")
        pins += listed
    if sections != 2:
        raise ValueError(f"the timing log has {sections} of the 2 annotation counts")
    return pins


def unloaded_pins(log):
    return re.findall(r"^unloaded (\S+)\s*$", log, re.M)


def corner_slacks(log, setup_report, hold_report):
    """Worst setup and hold slack of one corner, in ns, once the log bears them out.

    Every unannotated driver must be one that drives no net, and the worst of
    each report must agree with the timer's own worst slack.
    """
    missing = sorted(set(unannotated_drivers(log)) - set(unloaded_pins(log)))
    if missing:
        raise ValueError(f"{len(missing)} loaded drivers lack parasitics, first {missing[0]}")

    figures = []
    for report, side in ((setup_report, "max"), (hold_report, "min")):
        worst = worst_slack(report)
        timer = reported_worst(log, side)
        if abs(worst - timer) > AGREEMENT_NS:
            raise ValueError(f"the {side} report reads {worst} ns and the timer {timer} ns")
        figures.append(worst)
    return tuple(figures)
