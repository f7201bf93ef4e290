# ----------------------------------------------------------------------
# flow.py   readers of the clock controller's flow and timing reports
# ----------------------------------------------------------------------
import math
import re
from dataclasses import dataclass


class ReportError(ValueError):
    """A report is missing, garbled or times nothing."""


@dataclass
class CornerTiming:
    setup_slack: float
    hold_slack: float
    cells: int
    unconstrained: list


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one {what} line, found {len(found)}")
    return found[0]


def worst_slack(text, path_delay):
    """Worst slack from OpenSTA's report_worst_slack, max (setup) or min (hold)."""
    if path_delay not in ("max", "min"):
        raise ValueError(f"path delay is max or min, not {path_delay!r}")
    word = _one(rf"^worst slack {path_delay} (\S+)\s*$", text, f"worst slack {path_delay}")
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"worst slack {path_delay} reads {word!r}") from None

    # OpenSTA gives INF, or a huge number, where no path is constrained.
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise ReportError(f"no path is timed for {path_delay} slack ({word})")
    return value


def unconstrained_endpoints(text):
    """Endpoints listed by check_setup -verbose as unconstrained."""
    match = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?\.\n((?:[ \t]+\S.*(?:\n|$))*)", text)
    if match is None:
        return []
    names = [line.strip() for line in match.group(2).splitlines() if line.strip()]
    if len(names) != int(match.group(1)):
        raise ReportError(f"check_setup counts {match.group(1)} unconstrained endpoints and lists {len(names)}")
    return names


def placed_cells(text):
    return int(_one(r"^placed cells (\d+)\s*$", text, "placed cells"))


def corner_timing(text):
    """Figures of one corner's timing log (scripts/sta_clkctl.tcl)."""
    return CornerTiming(setup_slack=worst_slack(text, "max"),
                        hold_slack=worst_slack(text, "min"),
                        cells=placed_cells(text),
                        unconstrained=unconstrained_endpoints(text))


def route_violations(log_text, drc_text):
    """Violations left by the detailed router.

    The last count in the router's log must agree with the violations
    listed in its final DRC report, which is empty when there are none.
    """
    if "Complete detail routing" not in log_text:
        raise ReportError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log_text, re.MULTILINE)
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    final = int(counts[-1])
    listed = len(re.findall(r"^violation type:", drc_text, re.MULTILINE))
    if listed != final:
        raise ReportError(f"the router's log ends with {final} violations and its report lists {listed}")
    return final


def worst(slacks):
    """Least slack over the corners, from a dict by corner."""
    if not slacks:
        raise ReportError("no corner was timed")
    return min(slacks.values())
