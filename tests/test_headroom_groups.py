# Headroom by group

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import headroom  # noqa: E402

KEYS = ["ctle_tail", "ctle_input", "miller", "limiter_first", "limiter_later"]


def flat_column(changes=()):
    # every row at 100 mV apart from the given ones
    column = {name: 100.0 for name in headroom.device_names()}
    column.update(changes)
    return column


def test_every_row_falls_in_exactly_one_group_in_order():
    assert [key for key, _, _ in headroom.GROUPS] == KEYS
    for name in headroom.device_names():
        found = [key for key, _, prefixes in headroom.GROUPS if headroom.matches(name, prefixes)]
        assert found == [headroom.group_of(name)], name
    print(f"{len(headroom.device_names())} rows in {len(KEYS)} groups")


def test_groups_hold_the_expected_rows():
    members = {key: [name for name in headroom.device_names() if headroom.group_of(name) == key] for key in KEYS}
    assert members["ctle_tail"] == [f"xctle.xstage{stage}.ntail{side}" for stage in (1, 2) for side in "pn"]
    assert members["ctle_input"] == [f"xctle.xstage{stage}.nin{side}" for stage in (1, 2) for side in "pn"]
    assert len(members["miller"]) == 8
    assert members["limiter_first"] == ["xla.xstage1.ntail", "xla.xstage1.ninp", "xla.xstage1.ninn"]
    assert "xla.xlast.nsrcfix" in members["limiter_later"] and "xla.xoffset.ngn" in members["limiter_later"]


def test_group_least_names_the_device_and_keeps_the_first_on_a_tie():
    column = flat_column({"xla.xstage3.ninn": -20.0, "xctle.xmiller2.nsubpp": 40.0,
                           "xctle.xstage2.ninp": 55.0, "xctle.xstage1.ninn": 55.0})
    least = headroom.group_least(column)
    assert list(least) == KEYS
    assert least == {
        "ctle_tail": (100.0, "xctle.xstage1.ntailp"),
        "ctle_input": (55.0, "xctle.xstage1.ninn"),
        "miller": (40.0, "xctle.xmiller2.nsubpp"),
        "limiter_first": (100.0, "xla.xstage1.ntail"),
        "limiter_later": (-20.0, "xla.xstage3.ninn"),
    }


def test_report_groups_returns_the_least_over_runs_with_its_run(capsys):
    columns = {
        "code 0": flat_column({"xctle.xstage1.ntailn": 30.0, "xla.xlast.nsrc1p": 70.0}),
        "code 31": flat_column({"xctle.xstage2.ntailp": 45.0, "xla.xlast.nsrc2n": -15.0}),
    }
    worst = headroom.report_groups(columns)
    assert list(worst) == KEYS
    assert worst["ctle_tail"] == (30.0, "xctle.xstage1.ntailn", "code 0")
    assert worst["limiter_later"] == (-15.0, "xla.xlast.nsrc2n", "code 31")
    assert worst["miller"] == (100.0, "xctle.xmiller1.nsubnp", "code 0")
    out = capsys.readouterr().out
    assert "least headroom in mV by group" in out
    row = next(line for line in out.splitlines() if "later limiter stages" in line)
    assert "70.0 xla.xlast.nsrc1p" in row and "-15.0 xla.xlast.nsrc2n" in row


def test_a_column_without_a_row_fails_naming_it():
    column = flat_column()
    del column["xla.xoffset.ngp"]
    with pytest.raises(SystemExit, match=r"xla\.xoffset\.ngp"):
        headroom.group_least(column)
    with pytest.raises(SystemExit) as stop:
        headroom.report_groups({"code 0": flat_column(), "code 12": column})
    assert "xla.xoffset.ngp" in str(stop.value) and "code 12" in str(stop.value)


@pytest.mark.parametrize("name", ["xpi.xslice0.ntail", "xctle.xmiller1.nshunt", "xla.xlast.ntail0p", "xla.xstage1"])
def test_an_unknown_device_falls_in_no_group(name):
    with pytest.raises(SystemExit, match=re.escape(f"{headroom.BENCH}: device {name} falls in no headroom group")):
        headroom.group_of(name)
