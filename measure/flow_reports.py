"""Figures read from the layout flow's reports and timing sessions."""

import re

from measure import MeasureError, finite_number


WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
DERATE = re.compile(r"^set_timing_derate\b(.*)$", re.MULTILINE)
DIVISION = re.compile(r"^word_clock_division: clk_half cycles per word clock cycle (\S+)\s*$", re.MULTILINE)


def worst_slack(report, check):
    """Slack printed by report_worst_slack -max (check 'max') or -min (check 'min'), in ps."""
    found = [value for kind, value in WORST_SLACK.findall(report) if kind == check]
    if len(found) != 1:
        raise MeasureError(f"expected one 'worst slack {check}' line, found {len(found)}")
    return finite_number(found[0], f"worst slack {check}")


def clock_period(report, clock):
    """Period of a clock from the table of report_clock_properties, in ps."""
    lines = report.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.split()[:3] == ["Clock", "Period", "Waveform"])
    except StopIteration:
        raise MeasureError("no report_clock_properties table") from None
    for line in lines[start + 2:]:
        fields = line.split()
        if len(fields) < 2:
            break
        if fields[0] == clock:
            return finite_number(fields[1], f"period of {clock}")
    raise MeasureError(f"clock {clock} is not in the report_clock_properties table")


def derate_pct(sdc):
    """Smallest of the early and late on-chip-variation derates in a written SDC, in percent.

    Every set_timing_derate line must carry -early or -late and one factor, and both senses must be present.
    """
    early, late = [], []
    for options in DERATE.findall(sdc):
        words = options.split()
        factors = [word for word in words if not word.startswith("-")]
        if len(factors) != 1:
            raise MeasureError(f"set_timing_derate{options}: expected one factor")
        factor = finite_number(factors[0], "derate factor")
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise MeasureError(f"set_timing_derate{options}: neither -early nor -late")
    if not early or not late:
        raise MeasureError("the SDC lacks an early or a late derate")
    return 100.0 * min(1.0 - max(early), min(late) - 1.0)


def route_violations(route_log):
    """Violations left after the detailed router's last iteration, from its log."""
    counts = VIOLATIONS.findall(route_log)
    if not counts:
        raise MeasureError("no 'Number of violations' line in the detailed route log")
    if "Complete detail routing" not in route_log:
        raise MeasureError("the detailed route log does not reach the end of routing")
    return int(counts[-1])


def worst(values):
    """Worst (smallest) of per-corner figures, each of which must have been read."""
    if not values or any(value is None for value in values.values()):
        raise MeasureError(f"a corner has no figure: {values}")
    return min(values.values())


def session_lines(report, key):
    """Values of 'flow_timing: key value' lines printed by a timing session."""
    pattern = re.compile(rf"^flow_timing: {re.escape(key)} (\S+)\s*$", re.MULTILINE)
    found = pattern.findall(report)
    if len(found) != 1:
        raise MeasureError(f"expected one 'flow_timing: {key}' line, found {len(found)}")
    return finite_number(found[0], key)


def word_clock_division(simulation_log):
    """clk_half cycles in one word clock cycle, as the Icarus run of the RTL counted them."""
    found = DIVISION.findall(simulation_log)
    if len(found) != 1:
        raise MeasureError(f"expected one word clock division line from the RTL, found {len(found)}")
    division = finite_number(found[0], "word clock division")
    if division < 1 or division != int(division):
        raise MeasureError(f"word clock division {found[0]} is not a whole number of clk_half cycles")
    return int(division)


def generated_clock_mismatch(word_period, half_period, division, tolerance=0.05):
    """Why the word clock period differs from the RTL's division of clk_half, or None when they agree (ps)."""
    expected = division * half_period
    if abs(word_period - expected) <= tolerance:
        return None
    return (f"the SDC holds the word clock to {word_period:g} ps, but the RTL divides clk_half "
            f"({half_period:g} ps) by {division}, which gives {expected:g} ps")
