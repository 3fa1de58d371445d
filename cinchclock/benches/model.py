"""Model bench: block simulations, the fit, and the comparison with the macro."""

import json
import os
import re
import subprocess
from dataclasses import replace
from collections import defaultdict
from pathlib import Path

import numpy as np

from cinchclock import model as vco
from cinchclock.benches.common import main, run_folder, supply, say
from cinchclock.clock import clock_figures
from cinchclock.errors import MeasurementError
from cinchclock.waveform import crossings, window_average
from cinchclock.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[2]
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
SWEEP_DECK = ROOT / "benches" / "model_sweep.sp"
TOP_NETLIST = ROOT / "spice" / "cinchclock.spice"
SEQUENCER = ROOT / "benches" / "wake_sequencer.spice"

RING_PAIRS = (("p1", "n1"), ("p2", "n2"), ("p3", "n3"), ("p4", "n4"), ("p5", "n5"), ("p6p", "p6n"))

# Sweep of the whole macro from VDD down to 0.3 V, at these shares of the
# range above 0.3 V
# The bias settles from the park in about 100 ns at VDD, and after each step
# more slowly the lower the current, slowest near the floor at the slow
# corner, so the lower points hold longest.
# Each point is read over the end of its hold, at least three periods at the
# slow corner.
SWEEP_SHARES = (1.0, 0.65, 0.4, 0.2, 0.0)
HOLDS_NS = (100, 40, 80, 100, 200)
WINDOWS_NS = (12, 12, 16, 16, 24)
SWEEP_POINTS = len(HOLDS_NS)
RELEASE_NS = 2

# Mismatch coefficients of the kit's ngspice models (sg13g2 mismatch
# parameters delvto_mm and factuo_mm, per square micrometre)
THRESHOLD_COEFFICIENT = {"nmos": 3.9e-3 * 1e-6, "pmos": 2.2e-3 * 1e-6}
GAIN_COEFFICIENT = {"nmos": 5.0e-3 * 1e-6, "pmos": 3.3e-3 * 1e-6}

RING_POINTS = 5
MODEL_SAMPLES = 100
MODEL_SEED = 1



def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def subcircuit(netlist: str, name: str) -> list[str]:
    """Lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", netlist)
    if not match:
        raise MeasurementError(f"the netlist holds no subcircuit {name}")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def ring_wiring(netlist: str) -> tuple[float, float]:
    """Mean wiring capacitance of a ring net in the extracted core, F.

    Returns the part to every other net and the part to the net's own
    complement, which the differential swing doubles.
    """
    pairs = {net: other for one, two in RING_PAIRS for net, other in ((one, two), (two, one))}
    total, coupled = defaultdict(float), defaultdict(float)
    for line in subcircuit(netlist, "vco_core"):
        fields = line.split()
        if fields[0][0].lower() != "c" or len(fields) < 4:
            continue
        try:
            value = float(fields[3])
        except ValueError:
            raise MeasurementError(f"unreadable capacitor in vco_core: {line!r}") from None
        first, second = fields[1].lower(), fields[2].lower()
        for net, other in ((first, second), (second, first)):
            if net in pairs:
                if pairs[net] == other:
                    coupled[net] += value
                else:
                    total[net] += value
    if not all(total[net] > 0 for net in pairs):
        raise MeasurementError("a ring net has no wiring capacitance: the core is not extracted")
    return float(np.mean([total[net] for net in pairs])), float(np.mean([coupled[net] for net in pairs]))


def device(netlist: str, cell: str, name: str) -> tuple[str, float, float]:
    """Type, total width and length of one device of a subcircuit."""
    for line in subcircuit(netlist, cell):
        fields = line.split()
        if fields[0].lower() != name.lower():
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        kind = "pmos" if "pmos" in line.lower() else "nmos"
        try:
            return kind, spice_number(sizes["w"]), spice_number(sizes["l"])
        except KeyError:
            raise MeasurementError(f"{cell}.{name} has no w or l") from None
    raise MeasurementError(f"{cell} holds no device {name}")


def spice_number(text: str) -> float:
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def fill(template: Path, target: Path, replacements: dict[str, str]) -> None:
    text = template.read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasurementError(f"{template.name}: no value for {', '.join(sorted(set(left)))}")
    target.write_text(text)


def ngspice(folder: Path, deck: str) -> str:
    """Run one deck in the run folder and return its log."""
    log = folder / (Path(deck).stem + ".log")
    say(f"model: running {deck}")
    with open(log, "w") as output:
        status = subprocess.run(
            ["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT
        ).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise MeasurementError(f"ngspice stopped with status {status} on {deck} (log {log})")
    for line in text.splitlines():
        if re.match(r"\s*Error\b", line) or "simulation(s) aborted" in line:
            raise MeasurementError(f"{deck}: {line.strip()} (log {log})")
    return text


def echoed(log: str, tag: str) -> dict[float, float]:
    found = {}
    for level, value in re.findall(rf"(?m)^{tag}\s+(\S+)\s+(\S+)\s*$", log):
        try:
            found[float(level)] = float(value)
        except ValueError:
            raise MeasurementError(f"{tag}: unreadable line {level} {value}") from None
        if not np.isfinite(found[float(level)]):
            raise MeasurementError(f"{tag}: {value} at VCTRL = {level} V")
    if len(found) != RING_POINTS:
        raise MeasurementError(f"{len(found)} {tag} lines in the block log, {RING_POINTS} expected")
    return found


def ring_point(folder: Path, name: str, vctrl: float, vdd: float) -> dict:
    """Frequency, amplitude and slope of the ring tap after its first period."""
    table = read_wrdata(folder / f"ring_{name}", required=["v(xcore.p1)", "v(xcore.n1)", "i(vcell)", "v(rep)"])
    time = table.scale
    tap = table["v(xcore.p1)"] - table["v(xcore.n1)"]
    edges = crossings(time, tap, 0.0, "rising")
    if edges.size < 4:
        raise MeasurementError(f"ring run {name}: {edges.size} rising crossings, at least 4 needed")

    # Skip the start from the park
    start = edges[1]
    late = time >= start
    period = (edges[-1] - start) / (edges.size - 2)
    both = crossings(time, tap, 0.0, "either")
    both = both[both >= start]
    slope = np.abs(np.interp(both, time, np.gradient(tap, time)))
    return {
        "vctrl_v": vctrl,
        "ring_hz": 1.0 / period,
        "amplitude_v": float(np.max(tap[late]) - np.min(tap[late])),
        "slope_v_per_s": float(np.mean(slope)),
        "current_a": float(np.mean(table["i(vcell)"][late])),
        "swing_v": vdd - float(np.mean(table["v(rep)"][late])),
    }


def gate_skew(folder: Path, vdd: float) -> float:
    """Duty change from clk_int to CLK_OUT through the clock gate and driver at 1.0 GHz, in percent."""
    table = read_wrdata(folder / "gate", required=["v(clk_int)", "v(clk_out)"])
    time = table.scale
    start, stop = 1.9e-9, time[-1]
    before = clock_figures(time, table["v(clk_int)"], vdd, start, stop, minimum_cycles=3)
    after = clock_figures(time, table["v(clk_out)"], vdd, start, stop, minimum_cycles=3)
    return 100.0 * (np.mean(after.duty_cycles) - np.mean(before.duty_cycles))


def transfer(folder: Path, name: str, vdd: float):
    table = read_wrdata(folder / name, required=["i(vcell)", "v(rep)", "v(vbn)"])
    return table.scale, table["i(vcell)"], vdd - table["v(rep)"], table["v(vbn)"]


def sweep_lines(vdd: float) -> str:
    """Control lines that step VCTRL from VDD down to 0.3 V and mark each point."""
    levels = vco.CONTROL_LOW + np.array(SWEEP_SHARES) * (vdd - vco.CONTROL_LOW)
    lines, mark = [], RELEASE_NS
    for point, (level, hold) in enumerate(zip(levels, HOLDS_NS), start=1):
        mark += hold
        lines += [f"alter vctrl dc = {level:.4f}", f"alter vwindow dc = {point}", "delete all",
                  f"stop when time > {mark}n", "resume"]
    return "\n".join(lines)


def sweep_points(folder: Path, vdd: float) -> dict[str, np.ndarray]:
    """VCTRL, clk_int frequency and three times the ring frequency at the end of each point."""
    table = read_wrdata(folder / "sweep.txt", required=["v(vctrl)", "v(window)", "v(xdut.clk_int)",
                                                        "v(xdut.xcore.p1)", "v(xdut.xcore.n1)"])
    time = table.scale
    marker = np.rint(table["v(window)"]).astype(int)
    tap = table["v(xdut.xcore.p1)"] - table["v(xdut.xcore.n1)"]
    points = {"vctrl_v": [], "clk_int_hz": [], "ring_hz": []}
    for point, window in enumerate(WINDOWS_NS, start=1):
        inside = np.flatnonzero(marker == point)
        if inside.size < 2:
            raise MeasurementError(f"sweep point {point} is missing from the record")
        stop = float(time[inside[-1]])
        start = stop - window * 1e-9
        clock = clock_figures(time, table["v(xdut.clk_int)"], vdd, start, stop, minimum_cycles=2)

        # Read the ring, a third as fast, over both edges in the second half of the hold
        edges = crossings(time, tap, 0.0, "either")
        edges = edges[(edges >= 0.5 * (time[inside[0]] + stop)) & (edges <= stop)]
        if edges.size < 3:
            raise MeasurementError(f"sweep point {point}: the ring tap crosses {edges.size} time(s)")
        points["vctrl_v"].append(window_average(time, table["v(vctrl)"], start, stop))
        points["clk_int_hz"].append(clock.frequency)
        points["ring_hz"].append((edges.size - 1) / (2 * (edges[-1] - edges[0])))
    return {key: np.array(values) for key, values in points.items()}


def measure() -> dict:
    folder = run_folder()
    vdd = supply()
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    netlist = Path(netlist_path).read_text(errors="replace")
    stdcells = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    # Wiring of the ring nets in the extracted core
    wiring, coupling = ring_wiring(netlist)
    (folder / "wires.spice").write_text(
        "* ring wiring from the extracted core\n"
        f".param wire_avg={wiring:.6g}\n.param wire_pair={coupling:.6g}\n"
    )
    say(f"model: ring net wiring {wiring * 1e15:.2f} fF, {coupling * 1e15:.2f} fF of it to its complement")

    # Block simulations
    fill(BLOCKS_DECK, folder / "blocks.sp", {
        "HEADER": header, "NETLIST": netlist_path, "WIRES": "wires.spice",
        "STDCELLS": str(stdcells), "VDD": f"{vdd:.6g}",
    })
    log = ngspice(folder, "blocks.sp")
    capacitance = echoed(log, "cell_capacitance")
    noise = echoed(log, "cell_noise")
    levels = sorted(capacitance)
    ring_names = sorted(path.name[5:] for path in folder.glob("ring_*") if path.name != "ring_raised")
    if len(ring_names) != RING_POINTS:
        raise MeasurementError(f"{len(ring_names)} ring records, {RING_POINTS} expected")
    points = sorted((ring_point(folder, name, float(name), vdd) for name in ring_names), key=lambda p: p["vctrl_v"])

    # Fit the vtoi, the replica and the ring
    control, current, swing, vbn = transfer(folder, "transfer.txt", vdd)
    law = vco.fit_control_law(control, current)
    replica = vco.fit_swing(current, swing)
    node = float(np.mean([capacitance[level] for level in levels]))
    # The ring's current at each point is the vtoi law's, so the model meets its own points
    point_current = law.current([p["vctrl_v"] for p in points])
    ring = vco.fit_ring(point_current, replica.volts(point_current), [p["ring_hz"] for p in points], node, vdd)

    # Ring's own supply coefficient: the ring's run at 5% more supply, less the
    # part that the vtoi's larger current explains
    model = vco.Model(vdd, law, replica, ring)
    raised_control, raised_current, _, _ = transfer(folder, "transfer_raised.txt", 1.05 * vdd)
    raised = model.at_supply(1.05 * vdd, vco.fit_control_law(raised_control, raised_current))
    upper = points[3]
    raised_ring = ring_point(folder, "raised", upper["vctrl_v"], 1.05 * vdd)
    whole = raised_ring["ring_hz"] / upper["ring_hz"]
    current_part = raised.frequency(upper["vctrl_v"]) / model.frequency(upper["vctrl_v"])
    ring = replace(ring, supply_coefficient_per_v=float((whole / current_part - 1.0) / (0.05 * vdd)))
    model = vco.Model(vdd, law, replica, ring)
    raised = model.at_supply(1.05 * vdd, raised.law)
    law_error = 100.0 * float(np.max(np.abs(law.current(control) / current - 1.0)[control >= vco.CONTROL_LOW]))
    say(f"model: vtoi law within {law_error:.2f}% from 0.3 V to VDD")

    # Whole macro at the same corner
    top = "".join(line for line in TOP_NETLIST.read_text().splitlines(keepends=True)
                  if not line.lower().startswith(".include"))
    (folder / "top.spice").write_text(top)
    (folder / "sequencer.spice").write_text(SEQUENCER.read_text().replace("$ROOT", str(ROOT)))
    fill(SWEEP_DECK, folder / "sweep.sp", {
        "HEADER": header, "NETLIST": netlist_path, "STDCELLS": str(stdcells),
        "TOP": "top.spice", "SEQUENCER": "sequencer.spice", "POINTS": sweep_lines(vdd),
    })
    ngspice(folder, "sweep.sp")
    sweep = sweep_points(folder, vdd)
    measured_control, measured = sweep["vctrl_v"], sweep["clk_int_hz"]
    predicted = model.frequency(measured_control)
    error = vco.largest_error_percent(predicted, measured)
    ring_error = vco.largest_error_percent(predicted, vco.OUTPUT_RATIO * sweep["ring_hz"])
    for v, m, r, p in zip(measured_control, measured, sweep["ring_hz"], predicted):
        say(f"model: VCTRL {v:.3f} V  clk_int {m / 1e9:.4f} GHz  3 x ring {3 * r / 1e9:.4f} GHz  "
            f"model {p / 1e9:.4f} GHz  {100 * (p / m - 1):+.2f}%")

    # Gain, linearity and pushing at 1.0 GHz
    vctrl_1ghz = model.control_for(1.0e9)
    gain = float(model.gain(vctrl_1ghz))
    pushing = vco.pushing_percent_per_v(model, raised)

    # Duty error from the Gm input offsets and the gate skew
    kind, width, length = device(netlist, "gm_cell", "XM1")
    offset_sigma = np.sqrt(2.0) * vco.pelgrom_sigma(THRESHOLD_COEFFICIENT[kind], width, length)
    ring_frequencies = np.array([p["ring_hz"] for p in points])
    tap_slope = float(np.interp(1.0e9 / 3, ring_frequencies, [p["slope_v_per_s"] for p in points]))
    duty_sigma = vco.duty_sigma_percent(1.0e9, offset_sigma, tap_slope)
    skew = gate_skew(folder, vdd)

    # Frequency spread over mismatch at 1.0 GHz
    step = 0.01
    index = int(np.argmin(np.abs(control - vctrl_1ghz)))
    index = min(max(index, 1), control.size - 2)
    log_current = np.log(current)
    control_gain = (log_current[index + 1] - log_current[index - 1]) / (control[index + 1] - control[index - 1])
    tail_gain = (log_current[index + 1] - log_current[index - 1]) / (vbn[index + 1] - vbn[index - 1])
    exponent = float(np.log(model.frequency(vctrl_1ghz + step) / model.frequency(vctrl_1ghz - step))
                     / np.log(law.current(vctrl_1ghz + step) / law.current(vctrl_1ghz - step)))
    terms = []
    for cell, name, gain_term in (("vtoi", "XMctrl", control_gain), ("vtoi", "XMnd", tail_gain)):
        kind, width, length = device(netlist, cell, name)
        terms.append(gain_term * vco.pelgrom_sigma(THRESHOLD_COEFFICIENT[kind], width, length))
        terms.append(vco.pelgrom_sigma(GAIN_COEFFICIENT[kind], width, length))
    kind, width, length = device(netlist, "delay_cell", "XMt")
    tail = np.hypot(tail_gain * vco.pelgrom_sigma(THRESHOLD_COEFFICIENT[kind], width, length),
                    vco.pelgrom_sigma(GAIN_COEFFICIENT[kind], width, length))
    spread = vco.frequency_sigma_fraction(exponent, terms, tail)
    samples = 1.0e9 * (1.0 + spread * np.random.default_rng(MODEL_SEED).standard_normal(MODEL_SAMPLES))

    # Period jitter against frequency, an estimate from .noise of one delay cell
    jitter = [vco.period_jitter_s(noise[level], p["slope_v_per_s"]) for level, p in zip(levels, points)]
    jitter_1ghz = float(np.interp(1.0e9 / 3, ring_frequencies, jitter))

    # Records for make model and the datasheet
    curve_control = np.linspace(0.0, vdd, 241)
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "supply_v": vdd,
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "commit": os.environ.get("CINCHCLOCK_COMMIT", "unknown"),
        "parameters": {key: float(value) for key, value in model.parameters().items()},
        "figures": {},
        "curve": {"vctrl_v": curve_control.tolist(), "frequency_hz": model.frequency(curve_control).tolist()},
        "measured": {"vctrl_v": measured_control.tolist(), "frequency_hz": measured.tolist(),
                     "ring_output_hz": (vco.OUTPUT_RATIO * sweep["ring_hz"]).tolist()},
        "blocks": points,
        "jitter": {"frequency_hz": (3 * ring_frequencies).tolist(), "period_jitter_s": [float(j) for j in jitter]},
        "mismatch": {"vctrl_v": vctrl_1ghz, "frequency_hz": samples.tolist()},
    }
    figures = {
        "error_pct": error,
        "ring_error_pct": ring_error,
        "f_low_ghz": float(model.frequency(vco.CONTROL_LOW)) * 1e-9,
        "f_high_ghz": float(model.frequency(vdd)) * 1e-9,
        "vctrl_1ghz_v": vctrl_1ghz,
        "gain_ghz_per_v": gain * 1e-9,
        "linearity_pct": model.linearity_percent(),
        "pushing_pct_per_v": pushing,
        "duty_sigma_pct": duty_sigma,
        "duty_skew_pct": skew,
        "frequency_sigma_pct": 100.0 * spread,
        "period_jitter_ps": jitter_1ghz * 1e12,
        "i_floor_ua": law.floor_a * 1e6,
        "i_clamp_ua": (law.floor_a + law.clamp_a) * 1e6,
        "swing_mv": float(replica.volts(law.current(vdd))) * 1e3,
        "c_node_ff": node * 1e15,
        "kappa": ring.shape,
        "gm_coefficient_ma05_per_v": ring.gm_coefficient * 1e3,
        "ring_supply_pct_per_v": 100.0 * ring.supply_coefficient_per_v,
        "law_error_pct": law_error,
    }
    record["figures"] = figures
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


if __name__ == "__main__":
    main(measure)
