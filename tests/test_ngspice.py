"""ngspice runs of the command benches: decks, mismatch headers and printed figures."""

from pathlib import Path

import pytest

from olocomparator.ngspice import SpiceError, deck, mismatch, run, values

CASES = Path(__file__).parent / "cases" / "spice"
HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n"


def test_values_named_and_last():
    text = "Circuit: x\nvout = 1.5e-09\nother = 3\nvout = 2.0\n"
    assert values(text, ["vout"]) == {"vout": 2.0}
    assert values(text, ["vout", "other"]) == {"vout": 2.0, "other": 3.0}


@pytest.mark.parametrize("text", [
    "vout = 1\nError: unknown subckt: xdiv top out nosuchcell\n",
    "vout = 1\nmeas tran tcq trig v(clk) ... failed!\n",
    "vout = 1\ndoAnalyses: TRAN:  Timestep too small\n",
    "vout = nan\n",
    "other = 1\n",
    "",
])
def test_values_refused(text):
    with pytest.raises(SpiceError):
        values(text, ["vout"])


def test_mismatch_header():
    text = mismatch(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=7 reltol=1e-4" in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("header, seed", [(HEADER, 0), (HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 2),
                                          (HEADER.replace("seed=1", "seed=3"), 2), (HEADER + HEADER, 2)])
def test_mismatch_refused(header, seed):
    with pytest.raises(SpiceError):
        mismatch(header, seed)


def test_run_known_answer(tmp_path):
    path = tmp_path / "divider.sp"
    path.write_text(deck("divider", "", (CASES / "divider.spice").resolve(), {"r2": "2k"}, (CASES / "divider.inc").resolve()))
    assert run(path, ["vout"])["vout"] == pytest.approx(2.0, rel=1e-6)
    path.write_text(deck("divider", "", (CASES / "divider.spice").resolve(), {"r2": "500"}, (CASES / "divider.inc").resolve()))
    assert run(path, ["vout"])["vout"] == pytest.approx(1.0, rel=1e-6)


def test_run_refuses_broken_deck(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text(deck("broken", "", (CASES / "divider.spice").resolve(), {"r2": "2k"}, (CASES / "broken.inc").resolve()))
    with pytest.raises(SpiceError):
        run(path, ["vout"])


def test_run_refuses_missing_figure(tmp_path):
    path = tmp_path / "divider.sp"
    path.write_text(deck("divider", "", (CASES / "divider.spice").resolve(), {"r2": "2k"}, (CASES / "divider.inc").resolve()))
    with pytest.raises(SpiceError):
        run(path, ["vout", "iout"])


def test_run_refuses_missing_include(tmp_path):
    path = tmp_path / "divider.sp"
    path.write_text(deck("divider", "", (CASES / "divider.spice").resolve(), {"r2": "2k"}, tmp_path / "absent.inc"))
    with pytest.raises(SpiceError):
        run(path, ["vout"])
