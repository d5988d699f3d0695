"""Icarus runs of the model's benches: figures, refusals and the command line."""

from pathlib import Path

import pytest

from olocomparator import icarus


def test_icarus_figures():
    assert icarus.figures("x\na = 1.5\nb = -2e-3\n") == [("a", 1.5), ("b", -0.002)]
    with pytest.raises(icarus.IcarusError):
        icarus.figures("a = x\n")


def test_icarus_refuses_broken_source(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"bench done\") end endmodule\n")
    with pytest.raises(icarus.IcarusError):
        icarus.run([source], "broken", {}, tmp_path, "broken")


def test_command_line_prints_and_refuses(tmp_path, capsys):
    source = tmp_path / "known.sv"
    source.write_text('module known; initial begin $display("answer = 42"); $display("bench done"); end endmodule\n')
    assert icarus.main(["--top", "known", "--dir", str(tmp_path), "--expect", "answer", str(source)]) == 0
    assert "answer = 42" in capsys.readouterr().out
    assert icarus.main(["--top", "known", "--dir", str(tmp_path), "--expect", "answer,other", str(source)]) == 1
    silent = tmp_path / "silent.sv"
    silent.write_text('module silent; initial $display("answer = 42"); endmodule\n')
    assert icarus.main(["--top", "silent", "--dir", str(tmp_path), "--expect", "answer", str(silent)]) == 1


def test_command_line_defines(tmp_path, capsys):
    source = tmp_path / "defined.sv"
    source.write_text('module defined; initial begin\n'
                      '`ifdef PLAIN $display("answer = %0d", `DELAY); `endif\n'
                      '$display("bench done"); end endmodule\n')
    argv = ["--top", "defined", "--dir", str(tmp_path), "--expect", "answer"]
    assert icarus.main(argv + ["--define", "PLAIN", "--define", "DELAY=42", str(source)]) == 0
    assert "answer = 42" in capsys.readouterr().out
    assert icarus.main(argv + [str(source)]) == 1
    assert icarus.main(argv + ["--define", "PLAIN", "--define", "=42", str(source)]) == 1
