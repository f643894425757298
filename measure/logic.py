# ----------------------------------------------------------------------------
# logic.py : counts from the controller benches' logs
# ----------------------------------------------------------------------------

import re


def final_count(text, name):
    """The whole number N of the log's one `name = N` line, which must come last."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    named = [number for number, line in enumerate(lines) if re.match(rf"{name}\b", line)]
    if len(named) != 1:
        raise ValueError(f"{len(named)} lines of {name} in the log, one expected")
    match = re.fullmatch(rf"{name} = (\d+)", lines[named[0]])
    if not match:
        raise ValueError(f"garbled count line: {lines[named[0]]!r}")
    if named[0] != len(lines) - 1:
        raise ValueError(f"the {name} line is not the last line of the log")
    return int(match.group(1))


def failures(text):
    """The logic bench's failure count, which must match its FAIL lines."""
    count = final_count(text, "failures")
    listed = len(re.findall(r"^FAIL ", text, re.M))
    if listed != count:
        raise ValueError(f"failures = {count}, but {listed} FAIL lines")
    return count


def unknown_outputs(text):
    return final_count(text, "unknown_outputs")
