"""Sequencer bench runner tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = Path("rtl/tb/wake_sequencer_tb.sv")
RESET = Path("rtl/tb/wake_sequencer_reset_tb.sv")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.MULTILINE)

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not found")


def copy_project(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


def edit(root, path, old, new):
    text = (root / path).read_text()
    assert old in text, f"{old!r} not in {path}"
    (root / path).write_text(text.replace(old, new))


def run(root):
    done = subprocess.run(
        ["bash", "rtl/tb/run_sequencer.sh"], cwd=root, capture_output=True, text=True,
        env=os.environ | {"SIGNOFF_DIR": str(root / "work")},
        timeout=600,
    )
    print(done.stdout[-2000:], done.stderr[-2000:])
    return done.returncode, dict(FIGURE.findall(done.stdout))


def test_clean_run_prints_both_figures(tmp_path):
    code, figures = run(copy_project(tmp_path))
    assert code == 0
    assert figures == {"failures": "0", "unknown_outputs": "0"}


@pytest.mark.parametrize("path, old, new", [
    (BENCH, '$display("failures = %0d", failures);', ""),
    (BENCH, '$display("failures = %0d", failures);', '$display("failures = %b", 1\'bx);'),
    (BENCH, "TIME_LIMIT = 2.0e6", "TIME_LIMIT = 1.0e3"),
    (RESET, "$finish;", "$display(\"unknown_outputs = 0\");\n        $finish;"),
    (RESET, "endmodule", "endmodule\nmodule"),
])
def test_broken_bench_fails_without_figures(tmp_path, path, old, new):
    root = copy_project(tmp_path)
    edit(root, path, old, new)
    code, figures = run(root)
    assert code != 0
    assert "0" not in figures.values()
