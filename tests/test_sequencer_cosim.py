"""Wake sequencer co-simulation smoke test."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sequencer_cosim.sp"
BUILD_SCRIPT = ROOT / "rtl" / "build_cosim.sh"
LIBRARY = ROOT / "build" / "rtl" / "wake_sequencer_cosim.so"
SOURCES = [
    ROOT / "rtl" / "wake_sequencer.sv",
    ROOT / "rtl" / "wake_sequencer_cosim.sv",
    BUILD_SCRIPT,
]

PERIODS = [8e-9, 13e-9]
WAKE_EDGES = 34
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"?)\$ROOT/(\S+?)\2(\s.*)?$", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z_]+) = ?(\S*)\s*$")
NAMES = [
    "tclk", "supply", "wake_time", "wake_edges", "wake_cycles", "sleep_delay",
    "ready_max_first_pd", "ready_min_awake", "ready_max_second_pd",
]
TROUBLE = re.compile(r"error|cannot open|failed|mismatched|no such", re.IGNORECASE)


def library_is_current():
    if not LIBRARY.is_file():
        return False
    built = LIBRARY.stat().st_mtime
    return all(source.stat().st_mtime <= built for source in SOURCES)


def ensure_library():
    if library_is_current():
        print(f"using {LIBRARY}")
        return
    print(f"building {LIBRARY}")
    result = subprocess.run(
        ["bash", str(BUILD_SCRIPT), str(LIBRARY.parent)],
        cwd=ROOT, capture_output=True, text=True,
    )
    print(result.stdout)
    assert result.returncode == 0, f"library build failed\n{result.stderr}"
    assert LIBRARY.is_file(), f"build did not produce {LIBRARY}"


def localise(source, tmp_path):
    """Copy a deck with $ROOT replaced, also in every file it includes through $ROOT."""
    lines = []
    for line in source.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = ROOT / match.group(3)
            assert included.is_file(), f"{source} includes missing {included}"
            copy = localise(included, tmp_path)
            line = f"{match.group(1)}{copy}{match.group(4) or ''}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    target = tmp_path / "root" / source.relative_to(ROOT)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def parse_runs(stdout):
    runs = []
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        assert value, f"ngspice printed no value for {name}"
        if name == "run":
            runs.append({})
        elif name == "runs":
            assert int(float(value)) == len(runs), "run count mismatch"
        elif runs:
            runs[-1][name] = float(value)
    for number, run in enumerate(runs, 1):
        missing = [name for name in NAMES if name not in run]
        assert not missing, f"run {number} lacks {', '.join(missing)}"
    return runs


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found"
    ensure_library()

    # Run the deck in its own folder with an empty HOME
    tmp_path = tmp_path_factory.mktemp("sequencer_cosim")
    deck = localise(DECK, tmp_path)
    assert "set num_threads=1" in deck.read_text(), "deck must run on one thread"
    home = tmp_path / "home"
    home.mkdir()
    environment = dict(os.environ, HOME=str(home))
    print(f"running ngspice -b {deck}")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=deck.parent, env=environment, capture_output=True, text=True,
    )
    (tmp_path / "ngspice.log").write_text(result.stdout + result.stderr)
    print(f"ngspice log in {tmp_path / 'ngspice.log'}")

    # Treat any complaint as a failure, because d_cosim keeps running without its library
    assert result.returncode == 0, f"ngspice exited with {result.returncode}\n{result.stderr}"
    trouble = [line for line in (result.stdout + result.stderr).splitlines() if TROUBLE.search(line)]
    assert not trouble, "ngspice reported problems:\n" + "\n".join(trouble)

    runs = parse_runs(result.stdout)
    assert len(runs) == len(PERIODS), f"expected {len(PERIODS)} runs, found {len(runs)}"
    for run in runs:
        print("  ".join(f"{name}={value:.6g}" for name, value in run.items()))
    return runs


@pytest.mark.parametrize("index", range(len(PERIODS)))
def test_clock_period(figures, index):
    assert figures[index]["tclk"] == pytest.approx(PERIODS[index], rel=1e-9)


@pytest.mark.parametrize("index", range(len(PERIODS)))
def test_ready_low_in_first_power_down(figures, index):
    run = figures[index]
    assert run["ready_max_first_pd"] < 0.1 * run["supply"]


@pytest.mark.parametrize("index", range(len(PERIODS)))
def test_ready_on_edge_34(figures, index):
    run = figures[index]
    assert run["wake_edges"] == pytest.approx(WAKE_EDGES, abs=1e-3)

    # PD falls half a period before the next edge, so edge 34 is 33.5 periods later
    assert 33.5 < run["wake_cycles"] < 33.75


@pytest.mark.parametrize("index", range(len(PERIODS)))
def test_ready_held_while_awake(figures, index):
    run = figures[index]
    assert run["ready_min_awake"] > 0.9 * run["supply"]


@pytest.mark.parametrize("index", range(len(PERIODS)))
def test_ready_falls_with_power_down(figures, index):
    run = figures[index]
    assert 0 < run["sleep_delay"] < 1e-9
    assert run["ready_max_second_pd"] < 0.1 * run["supply"]
