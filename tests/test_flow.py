"""Figures of the tally's OpenROAD flow, from the reports of one run and garbled copies of them, and
the tally's bench on a gate-level netlist of the kit's cells."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from olocomparator import icarus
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
netlist_failures = 0
"""


def run(tmp_path, capsys, metrics=None, drc=None, slow=None, fast=None, netlist=None):
    """Figures from the cases, with any of the five files replaced by the given text."""
    paths = {}
    for name, case, text in (("metrics", "route_metrics.json", metrics),
                             ("drc", "route_drc.rpt", drc),
                             ("slow", "sta_slow.rpt", slow), ("fast", "sta_fast.rpt", fast),
                             ("netlist", "netlist.txt", netlist)):
        paths[name] = CASES / case
        if text is not None:
            paths[name] = tmp_path / case
            paths[name].write_text(text)
    code = main(["--route-metrics", str(paths["metrics"]), "--route-drc", str(paths["drc"]),
                 "--netlist", str(paths["netlist"]), f"slow={paths['slow']}", f"fast={paths['fast']}"])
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
         "--route-drc", str(CASES / "route_drc.rpt"), "--netlist", str(CASES / "netlist.txt"),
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


def test_files_missing(tmp_path, capsys):
    for option in ("--route-metrics", "--route-drc", "--netlist"):
        argv = ["--route-metrics", str(CASES / "route_metrics.json"),
                "--route-drc", str(CASES / "route_drc.rpt"), "--netlist", str(CASES / "netlist.txt"),
                f"slow={CASES / 'sta_slow.rpt'}"]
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


def test_netlist_failures_are_a_figure(tmp_path, capsys):
    code, out = run(tmp_path, capsys, netlist="failures = 3\nchecks = 114\n")
    assert code == 0
    assert out.splitlines()[-1] == "netlist_failures = 3"


NETLIST = case("netlist.txt")


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "checks = 114\n",
    "failures = 0\nchecks = 0\n",
    "failures = 115\nchecks = 114\n",
    "failures = 0.5\nchecks = 114\n",
    "failures = -1\nchecks = 114\n",
    NETLIST + "failures = 0\n",
    NETLIST + "unknown_outputs = 0\n",
    "tally_bench: the bench tally_bench did not reach its end\n" + NETLIST,
])
def test_netlist_garbled(tmp_path, capsys, text):
    code, out = run(tmp_path, capsys, netlist=text)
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
            "--route-drc", str(CASES / "route_drc.rpt"), "--netlist", str(CASES / "netlist.txt")]
    assert main(argv + [c.replace("@", str(CASES / "sta_slow.rpt")) for c in corners]) == 1


@pytest.mark.parametrize("missing", ["openroad", "iverilog"])
def test_script_without_a_tool(tmp_path, missing):
    """The flow script stops before the flow when a tool is missing from the PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("bash", "dirname", "make", "openroad", "yosys", "klayout", "python3", "iverilog", "vvp"):
        found = shutil.which(name)
        if found and name != missing:
            (tools / name).symlink_to(found)
    env = dict(os.environ, PATH=str(tools), SIGNOFF_DIR=str(tmp_path / "run"),
               FLOW_HOME=str(tmp_path), PDK_ROOT=str(tmp_path))
    result = subprocess.run([str(tools / "bash"), "flow/tally.sh"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{missing} is not on the PATH" in result.stderr
    assert not (tmp_path / "run").exists()


def test_script_without_flow_home(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path / "run")
    result = subprocess.run(["bash", "flow/tally.sh"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr


# GATE LEVEL: THE TALLY'S BENCH ON THE KIT'S CELL MODELS, AS THE FLOW SCRIPT RUNS IT
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
GATES = case("tally_cells.v")


def gate_level(tmp_path, netlist):
    """The bench's figures on the given netlist text of module tally."""
    source = tmp_path / "tally_cells.v"
    source.write_text(netlist)
    models = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
    assert all(model.is_file() for model in models), f"no cell models in {CELLS}"
    sources = [ROOT / "benches/tally_bench.sv", ROOT / "model/olocomparator.sv", source] + models
    return dict(icarus.run(sources, "tally_bench", {}, tmp_path, "tally_bench",
                           ("FUNCTIONAL", "UNIT_DELAY=#1")))


def test_gate_level_known_answer(tmp_path):
    assert gate_level(tmp_path, GATES) == {"failures": 0, "checks": 114}


@pytest.mark.parametrize("old, new", [
    (".X(done_set)", ".X(busy_set)"),        # an output pin moved to another net
    (".A(done), .B(last)", ".A(last), .B(last)"),
    (".B(count_carry[i]), .COUT", ".B(1'b0), .COUT"),
])
def test_gate_level_damage_fails(tmp_path, old, new):
    assert GATES.count(old) == 1
    assert gate_level(tmp_path, GATES.replace(old, new))["failures"] > 0


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_sc_hd__or2_1 done_hold", "sky130_fd_sc_hd__or2_9 done_hold"),
    (".B(last), .X(done_set)", ".B(last), .Z(done_set)"),
    (".B(last), .X(done_set)", ".B(last), .X(done_set), .VPWR(1'b1)"),  # models without power pins
    ("endmodule", ""),
])
def test_gate_level_refuses(tmp_path, old, new):
    assert GATES.count(old) == 1
    with pytest.raises(icarus.IcarusError):
        gate_level(tmp_path, GATES.replace(old, new))
