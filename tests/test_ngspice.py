"""Output reader and runner tests."""

import numpy as np
import pytest

from estra import ngspice
from estra.ngspice import OutputError, SimulationError

GOOD = """ frequency  re  im
 1.0e3  1.0  -0.5
 2.0e3  0.5  -0.25
"""


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    table = ngspice.read_table(write(tmp_path, GOOD), ["frequency", "re", "im"])
    assert list(table) == ["frequency", "re", "im"]
    assert np.array_equal(table["im"], [-0.5, -0.25])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" a b\n", "no data rows"),
    (" 1.0 2.0\n 3.0 4.0\n", "no column names"),
    (" a b\n 1.0 2.0\n 3.0\n", "1 fields, expected 2"),
    (" a b\n 1.0 x\n", "non-numeric"),
    (" a b\n 1.0 nan\n", "NaN"),
    (" a a\n 1.0 2.0\n", "repeated"),
])
def test_garbled_tables_are_refused(tmp_path, text, message):
    with pytest.raises(OutputError, match=message):
        ngspice.read_table(write(tmp_path, text))


def test_missing_file_and_column_are_refused(tmp_path):
    with pytest.raises(OutputError, match="missing"):
        ngspice.read_table(tmp_path / "absent.txt")
    with pytest.raises(OutputError, match="column 'mag' missing"):
        ngspice.read_table(write(tmp_path, GOOD), ["mag"])


DIVIDER = """* divider
r1 in out 3k
r2 out 0 1k
vin in 0 dc 1 ac 1
.control
set num_threads=1
ac lin 3 1k 3k
let re = real(v(out))
set wr_singlescale
set wr_vecnames
wrdata divider.txt re
{extra}
.endc
.end
"""


def test_batch_run_writes_its_table(tmp_path, needs_ngspice):
    folder = ngspice.prepare_folder(tmp_path)
    deck = write(folder, DIVIDER.format(extra=""), "divider.sp")
    ngspice.run_batch(deck, folder, ["divider.txt"])
    table = ngspice.read_table(folder / "divider.txt", ["frequency", "re"])
    assert table["re"] == pytest.approx([0.25] * 3)


def test_batch_run_fails_on_error_or_missing_output(tmp_path, needs_ngspice):
    folder = ngspice.prepare_folder(tmp_path)
    deck = write(folder, DIVIDER.format(extra="print v(nowhere)"), "bad.sp")
    with pytest.raises(SimulationError, match="error line"):
        ngspice.run_batch(deck, folder)
    deck = write(folder, DIVIDER.format(extra=""), "divider.sp")
    with pytest.raises(SimulationError, match="missing"):
        ngspice.run_batch(deck, folder, ["other.txt"])


def test_session_runs_steps_and_fails_on_error(tmp_path, needs_ngspice):
    folder = ngspice.prepare_folder(tmp_path)
    deck = write(folder, "* divider\nr1 in out 3k\nr2 out 0 1k\nvin in 0 dc 1\n.end\n", "divider.sp")
    with ngspice.Session(deck, folder) as session:
        text = session.run(["op", "print v(out)"])
        assert "v(out) = 2.5" in text
        with pytest.raises(SimulationError, match="error line"):
            session.run(["print v(nowhere)"])
