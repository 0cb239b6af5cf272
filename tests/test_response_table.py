# CTLE response tables

from pathlib import Path

import numpy as np
import pytest

from linkmodel.params import ParamsError
from linkmodel.response_table import CODES, ResponseTable, TableError, read, write

CASES = Path(__file__).resolve().parent / "cases" / "ctle_response"


def test_good_table_reads():
    print("reading the good table")
    table = read(CASES / "good.txt")
    assert isinstance(table, ResponseTable)
    assert table.cable == "short"
    assert table.codes.tolist() == [0, 15, 31]
    assert table.codes.dtype.kind == "i" and table.freq.dtype == float and table.responses.dtype == complex
    assert table.responses.shape == (3, 4)
    assert table.freq[0] == pytest.approx(12e9 / 127, rel=1e-9)
    assert np.all(np.diff(table.freq) > 0)
    assert table.responses[1, 2] == pytest.approx(complex(5.985549198e-01, -1.275774587e-01))


def test_write_then_read_round_trips(tmp_path):
    print("writing a table and reading it back")
    codes = [0, 13, 15, 17, CODES - 1]
    freq = 12e9 / 127 * np.arange(1, 9)
    rng = np.random.default_rng(5)
    responses = rng.normal(size=(len(codes), freq.size)) + 1j * rng.normal(size=(len(codes), freq.size))
    path = tmp_path / "short.txt"
    write(path, "short", "blocks_stepped_short", codes, freq, responses)
    lines = path.read_text().splitlines()
    assert lines[1] == "# cable short" and lines[2] == "# codes 0 13 15 17 31"
    assert "blocks_stepped_short" in lines[0]
    table = read(path)
    assert table.cable == "short"
    assert table.codes.tolist() == codes
    np.testing.assert_allclose(table.freq, freq, rtol=1e-9)
    np.testing.assert_allclose(table.responses, responses, rtol=1e-9)


@pytest.mark.parametrize("case, number, words", [
    ("code_outside.txt", 10, "code 32 is outside 0 to 31"),
    ("codes_line_outside.txt", 3, "code 40 is outside 0 to 31"),
    ("missing_code.txt", 3, "code 17 is listed but has no rows"),
    ("codes_without_31.txt", 3, "code 31 is not listed"),
    ("grid_not_rising.txt", 7, "does not rise"),
    ("grid_differs.txt", 10, "differs from"),
    ("not_finite.txt", 11, "non-finite value"),
    ("unparsed.txt", 14, "expected a code and three numbers"),
    ("out_of_order.txt", 12, "out of the listed order"),
    ("garbled_header.txt", 4, "expected the columns"),
    ("empty.txt", 5, "no data rows"),
])
def test_faulty_table_is_refused_with_its_line(case, number, words):
    print(f"reading {case}")
    with pytest.raises(TableError) as refusal:
        read(CASES / case)
    message = str(refusal.value)
    assert message.startswith(f"{CASES / case}, line {number}: ")
    assert case in message and words in message


def test_missing_file_is_refused(tmp_path):
    print("reading a table that is not there")
    with pytest.raises(TableError, match="absent.txt is missing"):
        read(tmp_path / "absent.txt")


def test_short_header_is_refused(tmp_path):
    print("reading a table cut off after its cable line")
    path = tmp_path / "cut.txt"
    path.write_text("# CTLE response cut short\n# cable short\n")
    with pytest.raises(TableError, match=r"cut.txt, line 3: header line is missing"):
        read(path)


def test_table_error_is_a_params_error():
    assert issubclass(TableError, ParamsError)


def test_write_refuses_a_grid_that_does_not_rise(tmp_path):
    print("writing a table whose grid falls")
    path = tmp_path / "falling.txt"
    freq = np.array([1e8, 3e8, 2e8, 4e8])
    with pytest.raises(TableError, match=r"falling.txt, line 7: .*does not rise"):
        write(path, "14", "blocks_stepped_14", [0, 31], freq, np.ones((2, 4), dtype=complex))
    assert not path.exists()


@pytest.mark.parametrize("codes, number, words", [
    ([0, 15], 3, "code 31 is not listed"),
    ([0, 32], 3, "code 32 is outside 0 to 31"),
    ([0, 20, 15, 31], 3, "codes must rise strictly"),
])
def test_write_refuses_bad_codes(tmp_path, codes, number, words):
    print(f"writing a table with codes {codes}")
    path = tmp_path / "codes.txt"
    with pytest.raises(TableError, match=f"codes.txt, line {number}: {words}"):
        write(path, "17", "blocks_stepped_17", codes, [1e8, 2e8], np.ones((len(codes), 2)))
    assert not path.exists()


def test_write_refuses_a_non_finite_response(tmp_path):
    print("writing a table with an infinite response")
    responses = np.ones((2, 3), dtype=complex)
    responses[1, 1] = complex(np.inf, 0)
    with pytest.raises(TableError, match=r"inf.txt, line 9: non-finite"):
        write(tmp_path / "inf.txt", "short", "blocks_stepped_short", [0, 31], [1e8, 2e8, 3e8], responses)


def test_write_refuses_a_wrong_shape(tmp_path):
    with pytest.raises(TableError, match=r"shape.txt: responses have shape \(3, 2\), expected \(2, 2\)"):
        write(tmp_path / "shape.txt", "short", "run", [0, 31], [1e8, 2e8], np.ones((3, 2)))
