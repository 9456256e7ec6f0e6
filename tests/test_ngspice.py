"""Output reader and runner tests."""

import re

import numpy as np
import pytest
from conftest import CASES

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


# the transient fallback

CONVERGED_LOG = """Circuit: * run at tt, 1.8 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
"""
FALLBACK_LOG = """Circuit: * run at slow_cold, 1.62 v, -40 c
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 1
"""


def test_log_reader_passes_converged_operating_points(tmp_path):
    assert ngspice.check_operating_points(write(tmp_path, CONVERGED_LOG * 2, "run.log")) == 2
    assert ngspice.main([str(tmp_path / "run.log")]) == 0


def test_log_reader_refuses_the_transient_fallback(tmp_path):
    path = write(tmp_path, CONVERGED_LOG + FALLBACK_LOG, "run.log")
    assert ngspice.fell_back(path.read_text())
    with pytest.raises(OutputError, match="transient fallback"):
        ngspice.check_operating_points(path)
    assert ngspice.main([str(path)]) == 1


@pytest.mark.parametrize("text", ["", "\x00\x17garbage\n", "Circuit: * cut off before any analysis\n"])
def test_log_reader_refuses_a_garbled_log(tmp_path, text):
    with pytest.raises(OutputError, match="no analysis"):
        ngspice.check_operating_points(write(tmp_path, text, "run.log"))


def test_log_reader_refuses_a_missing_log(tmp_path):
    with pytest.raises(OutputError, match="missing"):
        ngspice.check_operating_points(tmp_path / "absent.log")
    assert ngspice.main([str(tmp_path / "absent.log")]) == 1


def test_deck_edit_puts_an_include_after_the_title_and_replaces_the_control_section():
    text = ngspice.edit_deck(DIVIDER.format(extra=""), include="ns.spice", control=["op", "print all"])
    lines = text.splitlines()
    assert lines[:2] == ["* divider", ".include ns.spice"]
    assert lines[-5:] == [".control", "op", "print all", ".endc", ".end"]
    assert "wrdata divider.txt re" not in text
    assert ngspice.edit_deck("* title\nr1 a 0 1\n.end\n", include="ns.spice") == "* title\n.include ns.spice\nr1 a 0 1\n.end\n"


def test_state_reader_keeps_nodes_and_refuses_a_missing_state():
    text = (f"Note: Transient op finished successfully\n{ngspice.STATE_BEGIN}\nin = 5.0000000000e+00\n"
            f"xlpf.tp = 8.9991000000e-01\nv1#branch = -4.2729200000e-03\nxm1#dbody = 1.0\n{ngspice.STATE_END}\n")
    assert ngspice.node_voltages(text, "state.sp") == {"in": 5.0, "xlpf.tp": 0.89991}
    with pytest.raises(SimulationError, match="not printed"):
        ngspice.node_voltages("Note: Transient op started\n", "state.sp")
    with pytest.raises(SimulationError, match="no node voltage"):
        ngspice.node_voltages(f"{ngspice.STATE_BEGIN}\n{ngspice.STATE_END}\n", "state.sp")


FALLBACK_CASE = CASES / "transient_fallback.spice"
FALLBACK_DECK = f"""* transient fallback
.include {FALLBACK_CASE}
.param noroot={{noroot}}
.control
op
print v(a) v(b)
.endc
.end
"""
# node a's DC solution: (5 - v) / 1k = 1e-15 (exp(40 v) - 1)
DC_VOLTS = 0.727083


def printed(text, name):
    return float(re.search(rf"^{re.escape(name)} = (\S+)", text, re.MULTILINE).group(1))


def test_fallback_is_solved_again_by_newton(tmp_path, needs_ngspice):
    folder = ngspice.prepare_folder(tmp_path)
    deck = write(folder, FALLBACK_DECK.format(noroot=0), "fallback.sp")
    text = ngspice.run_batch(deck, folder)
    assert "Transient op started" in (folder / "fallback.log").read_text()
    assert not ngspice.fell_back(text)
    assert printed(text, "v(a)") == pytest.approx(DC_VOLTS, abs=1e-5)
    assert ".nodeset v(a)=" in (folder / "fallback_nodeset.spice").read_text()


def test_fallback_without_dc_solution_fails(tmp_path, needs_ngspice):
    folder = ngspice.prepare_folder(tmp_path)
    deck = write(folder, FALLBACK_DECK.format(noroot=1), "noroot.sp")
    with pytest.raises(SimulationError, match="did not converge and ngspice fell back again"):
        ngspice.run_batch(deck, folder)


def test_session_solves_again_with_its_parameters(tmp_path, needs_ngspice):
    # the deck has no DC solution until the session sets noroot=0, which the re-solve must repeat
    folder = ngspice.prepare_folder(tmp_path)
    deck = write(folder, f"* transient fallback\n.include {FALLBACK_CASE}\n.param noroot=1\n.end\n", "session.sp")
    with ngspice.Session(deck, folder) as session:
        session.run(["alterparam noroot=0", "reset"])
        text = session.run(["op", "print v(a)"])
        assert printed(text, "v(a)") == pytest.approx(DC_VOLTS, abs=1e-5)
        with pytest.raises(SimulationError, match="fell back again"):
            session.run(["alterparam noroot=1", "reset", "op", "print v(a)"])
