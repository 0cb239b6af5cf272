"""Tests of the layout flow's report readers."""

from pathlib import Path

import pytest

from measure import MeasureError
from measure import flow_reports

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_worst_slacks_of_a_session():
    report = case("timing_slow.log")
    assert flow_reports.worst_slack(report, "max") == pytest.approx(150.856)
    assert flow_reports.worst_slack(report, "min") == pytest.approx(15.526)


def test_clock_periods_from_the_clock_table():
    report = case("timing_slow.log")
    assert flow_reports.clock_period(report, "clk_word") == pytest.approx(1332.0)
    assert flow_reports.clock_period(report, "clk_half") == pytest.approx(666.0)


def test_session_lines():
    report = case("timing_slow.log")
    assert flow_reports.session_lines(report, "cells") == 7864
    assert flow_reports.session_lines(report, "core_area_um2") == pytest.approx(2047.72)


def test_derate_from_a_written_sdc():
    assert flow_reports.derate_pct(case("timing_written.sdc")) == pytest.approx(5.0)


def test_smaller_derate_sense_is_taken():
    sdc = "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"
    assert flow_reports.derate_pct(sdc) == pytest.approx(3.0)
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"
    assert flow_reports.derate_pct(sdc) == pytest.approx(2.0)


def test_route_violations_after_the_last_iteration():
    assert flow_reports.route_violations(case("route_clean.log")) == 0


def test_worst_of_corners_in_either_order():
    assert flow_reports.worst({"slow": -4.0, "fast": 7.5}) == -4.0
    assert flow_reports.worst({"slow": 7.5, "fast": -4.0}) == -4.0


def test_missing_corner_fails():
    with pytest.raises(MeasureError):
        flow_reports.worst({"slow": 3.0, "fast": None})
    with pytest.raises(MeasureError):
        flow_reports.worst({})


def test_garbled_session_fails():
    report = case("timing_garbled.log")
    with pytest.raises(MeasureError):
        flow_reports.worst_slack(report, "max")
    with pytest.raises(MeasureError):
        flow_reports.worst_slack(report, "min")
    with pytest.raises(MeasureError):
        flow_reports.clock_period(report, "clk_half")
    with pytest.raises(MeasureError):
        flow_reports.session_lines(report, "cells")


def test_missing_report_sections_fail():
    with pytest.raises(MeasureError):
        flow_reports.worst_slack("", "max")
    with pytest.raises(MeasureError):
        flow_reports.clock_period("worst slack max 1.0\n", "clk_word")
    with pytest.raises(MeasureError):
        flow_reports.clock_period(case("timing_slow.log"), "clk_other")
    with pytest.raises(MeasureError):
        flow_reports.session_lines(case("timing_slow.log"), "hold_buffers")


def test_doubled_slack_line_fails():
    report = case("timing_slow.log") + "worst slack max 40.0\n"
    with pytest.raises(MeasureError):
        flow_reports.worst_slack(report, "max")


def test_incomplete_derate_fails():
    with pytest.raises(MeasureError):
        flow_reports.derate_pct(case("timing_early_only.sdc"))
    with pytest.raises(MeasureError):
        flow_reports.derate_pct("")
    with pytest.raises(MeasureError):
        flow_reports.derate_pct("set_timing_derate -late\n")


def test_unfinished_or_missing_route_fails():
    with pytest.raises(MeasureError):
        flow_reports.route_violations(case("route_unfinished.log"))
    with pytest.raises(MeasureError):
        flow_reports.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_word_clock_division_from_the_rtl_run():
    assert flow_reports.word_clock_division(case("word_clock_division.log")) == 2


def test_word_clock_without_a_steady_division_fails():
    with pytest.raises(MeasureError):
        flow_reports.word_clock_division(case("word_clock_division_stopped.log"))
    with pytest.raises(MeasureError):
        flow_reports.word_clock_division("")
    with pytest.raises(MeasureError):
        flow_reports.word_clock_division(case("word_clock_division.log") * 2)


def test_word_clock_division_must_be_whole():
    line = "word_clock_division: clk_half cycles per word clock cycle {}\n"
    for value in ("0", "2.5", "-2", "x"):
        with pytest.raises(MeasureError):
            flow_reports.word_clock_division(line.format(value))


def test_generated_clock_that_follows_the_rtl():
    report = case("timing_slow.log")
    word = flow_reports.clock_period(report, "clk_word")
    half = flow_reports.clock_period(report, "clk_half")
    assert flow_reports.generated_clock_mismatch(word, half, 2) is None
    assert flow_reports.generated_clock_mismatch(1332.04, 666.0, 2) is None


def test_word_clock_divided_by_4_in_the_sdc_is_caught():
    report = case("timing_synthesis_divided_by_4.log")
    word = flow_reports.clock_period(report, "clk_word")
    half = flow_reports.clock_period(report, "clk_half")
    assert word == pytest.approx(2664.0)
    reason = flow_reports.generated_clock_mismatch(word, half, 2)
    assert "2664 ps" in reason and "by 2" in reason and "1332 ps" in reason


def test_word_clock_slightly_off_the_division_is_caught():
    assert flow_reports.generated_clock_mismatch(1333.4, 666.0, 2) is not None
    assert flow_reports.generated_clock_mismatch(1332.0, 666.0, 4) is not None
