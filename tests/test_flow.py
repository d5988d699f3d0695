"""Figures of the tally's OpenROAD flow, from the reports of one run and garbled copies of them."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from olocomparator.flow import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

FIGURES = """\
drc_violations = 0
antenna_violations = 0
setup_slack_slow_ns = 27.844
hold_slack_slow_ns = 0.7926
setup_slack_fast_ns = 29.0882
hold_slack_fast_ns = 0.1711
"""


def run(tmp_path, capsys, metrics=None, drc=None, slow=None, fast=None):
    """Figures from the cases, with any of the four files replaced by the given text."""
    paths = {}
    for name, case, text in (("metrics", "route_metrics.json", metrics),
                             ("drc", "route_drc.rpt", drc),
                             ("slow", "sta_slow.rpt", slow), ("fast", "sta_fast.rpt", fast)):
        paths[name] = CASES / case
        if text is not None:
            paths[name] = tmp_path / case
            paths[name].write_text(text)
    code = main(["--route-metrics", str(paths["metrics"]), "--route-drc", str(paths["drc"]),
                 f"slow={paths['slow']}", f"fast={paths['fast']}"])
    return code, capsys.readouterr().out


def case(name):
    return (CASES / name).read_text()


def metrics(**changes):
    table = json.loads(case("route_metrics.json"))
    table.update(changes)
    return json.dumps(table)


def test_known_answer(tmp_path, capsys):
    assert run(tmp_path, capsys) == (0, FIGURES)


def test_module_entry():
    result = subprocess.run(
        [sys.executable, "-m", "olocomparator.flow",
         "--route-metrics", str(CASES / "route_metrics.json"),
         "--route-drc", str(CASES / "route_drc.rpt"),
         f"slow={CASES / 'sta_slow.rpt'}", f"fast={CASES / 'sta_fast.rpt'}"],
        cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (0, FIGURES)


def test_one_short_counted(tmp_path, capsys):
    code, out = run(tmp_path, capsys, metrics=metrics(detailedroute__route__drc_errors=1),
                    drc=case("route_drc_short.rpt"))
    assert code == 0
    assert out.splitlines()[0] == "drc_violations = 1"


def test_antenna_count(tmp_path, capsys):
    changes = {"detailedroute__antenna__violating__nets": 2,
               "detailedroute__antenna__violating__pins": 3}
    code, out = run(tmp_path, capsys, metrics=metrics(**changes))
    assert code == 0
    assert out.splitlines()[1] == "antenna_violations = 2"


def test_last_of_a_repeated_antenna_count(tmp_path, capsys):
    text = case("route_metrics.json").replace(
        '"detailedroute__antenna__violating__nets": 0,',
        '"detailedroute__antenna__violating__nets": 4,', 1)
    assert text != case("route_metrics.json")
    assert run(tmp_path, capsys, metrics=text) == (0, FIGURES)


@pytest.mark.parametrize("metrics_text, drc_text", [
    (metrics(detailedroute__route__drc_errors=0), "violation type: Short\n\tsrcs: net:a\n"),
    (metrics(detailedroute__route__drc_errors=1), ""),
    (metrics(detailedroute__route__drc_errors=1), "Short at met1\n"),
    (metrics(detailedroute__route__drc_errors=-1), ""),
    (metrics(detailedroute__route__drc_errors="0"), ""),
    (metrics(detailedroute__route__drc_errors=None), ""),
    (metrics(detailedroute__antenna__violating__pins=1), ""),
    (case("route_metrics.json").replace("detailedroute__route__drc_errors\"", "drc\""), ""),
    (case("route_metrics.json")[:200], ""),
    ("[]", ""),
])
def test_route_garbled(tmp_path, capsys, metrics_text, drc_text):
    code, out = run(tmp_path, capsys, metrics=metrics_text, drc=drc_text)
    assert code == 1
    assert out and all(line.startswith("# ") for line in out.splitlines())


def test_route_files_missing(tmp_path, capsys):
    for option in ("--route-metrics", "--route-drc"):
        argv = ["--route-metrics", str(CASES / "route_metrics.json"),
                "--route-drc", str(CASES / "route_drc.rpt"), f"slow={CASES / 'sta_slow.rpt'}"]
        argv[argv.index(option) + 1] = str(tmp_path / "absent")
        assert main(argv) == 1
        assert "absent" in capsys.readouterr().out


SLOW = case("sta_slow.rpt")


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("worst slack min 0.7926\n", ""),
    SLOW.replace("worst slack max 27.8440", "worst slack max INF"),
    SLOW.replace("worst slack max 27.8440", "worst slack max -inf"),
    SLOW.replace("worst slack max 27.8440", "worst slack max 27.8440 ns"),
    SLOW + "worst slack min 0.5\n",
    SLOW.replace("== check_setup\n", "== check_setup\nWarning: There are 2 unconstrained endpoints.\n"),
    SLOW.replace(" time 1ns", " time 1ps"),
    SLOW.replace(" time 1ns", " time"),
    SLOW.replace("== unconnected outputs\nclkload0/Y\n", "== unconnected outputs\n"),
    SLOW.replace("Found 0 partially unannotated drivers.",
                 "Found 1 partially unannotated drivers.\n _042_/Y"),
    SLOW.replace("Found 1 unannotated drivers.", "Found 2 unannotated drivers."),
    SLOW.replace("Found 0 partially unannotated drivers.\n", ""),
    SLOW.replace("== annotation", "== parasitics"),
    SLOW.replace("== worst slack", "== worst slack\n== worst slack"),
    "worst slack max 27.8440\n" + SLOW,
])
def test_timing_garbled(tmp_path, capsys, text):
    assert text != SLOW
    code, out = run(tmp_path, capsys, slow=text)
    assert code == 1
    assert out and all(line.startswith("# ") for line in out.splitlines())


def test_negative_slack_is_a_figure(tmp_path, capsys):
    code, out = run(tmp_path, capsys, fast=case("sta_fast.rpt").replace(
        "worst slack min 0.1711", "worst slack min -0.0420"))
    assert code == 0
    assert "hold_slack_fast_ns = -0.042\n" in out


@pytest.mark.parametrize("corners", [["slow"], ["slow=", "fast=x"], ["=x"],
                                     ["slow=@", "slow=@"]])
def test_corner_arguments(corners):
    argv = ["--route-metrics", str(CASES / "route_metrics.json"),
            "--route-drc", str(CASES / "route_drc.rpt")]
    assert main(argv + [c.replace("@", str(CASES / "sta_slow.rpt")) for c in corners]) == 1


def test_script_without_openroad(tmp_path):
    """The flow script stops before the flow when a tool is missing from the PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("bash", "dirname", "make", "yosys", "klayout", "python3"):
        found = shutil.which(name)
        if found:
            (tools / name).symlink_to(found)
    env = dict(os.environ, PATH=str(tools), SIGNOFF_DIR=str(tmp_path / "run"),
               FLOW_HOME=str(tmp_path), PDK_ROOT=str(tmp_path))
    result = subprocess.run([str(tools / "bash"), "flow/tally.sh"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "openroad is not on the PATH" in result.stderr
    assert not (tmp_path / "run").exists()


def test_script_without_flow_home(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path / "run")
    result = subprocess.run(["bash", "flow/tally.sh"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
