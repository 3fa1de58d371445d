"""wrdata reader tests."""

import shutil
import subprocess

import numpy as np
import pytest

from cinchclock import MeasurementError, full_swing_edges, read_wrdata

RC_DECK = """\
RC wrdata format check
V1 in 0 PULSE(0 1.2 1n 0.1n 0.1n 5n 10n) AC 1
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 12n
wrdata tran.txt v(in) v(out) i(V1)
ac dec 10 1e6 1e10
let gain = mag(v(out))
wrdata ac.txt v(out) gain
.endc
.end
"""

TRANSIENT = """\
 time            v(a)            v(b)           
 0.00000000e+00  0.00000000e+00  1.20000000e+00 
 1.00000000e-12  6.00000000e-01  6.00000000e-01 
 2.00000000e-12  1.20000000e+00  0.00000000e+00 
"""

AC = """\
 frequency       v(out)          v(out)          gain           
 1.00000000e+06  9.00000000e-01 -3.00000000e-01  9.48683298e-01 
 1.00000000e+07  5.00000000e-01 -5.00000000e-01  7.07106781e-01 
"""


@pytest.fixture(scope="module")
def ngspice_tables(tmp_path_factory):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.cir").write_text(RC_DECK)
    run = subprocess.run(
        [executable, "-b", "rc.cir"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL
    )
    assert run.returncode == 0, f"ngspice failed:\n{run.stdout}\n{run.stderr}"
    print(f"ngspice wrote {sorted(path.name for path in folder.glob('*.txt'))}")
    return read_wrdata(folder / "tran.txt"), read_wrdata(folder / "ac.txt")


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_ngspice_transient_table(ngspice_tables):
    transient, _ = ngspice_tables
    print(f"transient columns {transient.names}, {transient.scale.size} rows")
    assert transient.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert transient.scale_name == "time"
    assert transient.scale[-1] == pytest.approx(12e-9)
    assert not np.iscomplexobj(transient["v(out)"])

    # Input pulse 50% points at 1.05 ns and 6.15 ns
    rising = full_swing_edges(transient.scale, transient["v(in)"], 1.2, "rising")
    falling = full_swing_edges(transient.scale, transient["v(in)"], 1.2, "falling")
    print(f"v(in) rises at {rising * 1e9} ns, falls at {falling * 1e9} ns")
    assert np.allclose(rising, [1.05e-9, 11.05e-9], atol=1e-13)
    assert np.allclose(falling, [6.15e-9], atol=1e-13)

    # Output lags by RC ln 2 = 0.693 ns, to first order in the 0.1 ns ramp
    delay = full_swing_edges(transient.scale, transient["v(out)"], 1.2, "rising")[0] - rising[0]
    print(f"RC 50% delay {delay * 1e9:.4f} ns (about 0.693)")
    assert delay == pytest.approx(1e-9 * np.log(2), rel=0.02)

    # Source current is minus the resistor current
    current = -(transient["v(in)"] - transient["v(out)"]) / 1e3
    assert np.allclose(transient["I(V1)"], current, atol=1e-9), "lookup ignores case"


def test_ngspice_ac_table_is_complex(ngspice_tables):
    _, ac = ngspice_tables
    frequency = ac.scale
    response = ac["v(out)"]
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    print(f"AC columns {ac.names}, {frequency.size} points, |v(out)| at 159 MHz {abs(response[22]):.4f}")
    assert ac.scale_name == "frequency"
    assert np.iscomplexobj(response)
    assert np.allclose(response, expected, rtol=1e-6, atol=1e-9), "real then imaginary column"
    assert not np.iscomplexobj(ac["gain"]), "a real vector keeps one column"
    assert np.allclose(ac["gain"], np.abs(expected), rtol=1e-6)


def test_hand_written_tables(tmp_path):
    transient = read_wrdata(write(tmp_path, TRANSIENT), required=["v(a)", "V(B)"])
    ac = read_wrdata(write(tmp_path, AC, "ac.txt"), required=["v(out)"])
    print(f"transient {transient.names}, AC {ac.names}, v(out) {ac['v(out)']}")
    assert np.allclose(transient["v(b)"], [1.2, 0.6, 0.0])
    assert np.allclose(ac["v(out)"], [0.9 - 0.3j, 0.5 - 0.5j])
    assert "gain" in ac and "phase" not in ac


BROKEN_TABLES = {
    "empty file": "",
    "blank lines only": "\n  \n\n",
    "header only": TRANSIENT.splitlines()[0] + "\n",
    "one data row": "\n".join(TRANSIENT.splitlines()[:2]) + "\n",
    "no header": "\n".join(TRANSIENT.splitlines()[1:]) + "\n",
    "scale alone": " time\n 0.0\n 1.0\n",
    "truncated last row": TRANSIENT.rstrip()[:-20] + "\n",
    "extra value": TRANSIENT.rstrip() + " 5.0\n",
    "garbled number": TRANSIENT.replace("6.00000000e-01  6.0", "6.00000000e-01  6.0x", 1),
    "NaN value": TRANSIENT.replace("1.20000000e+00 \n", "nan \n", 1),
    "infinite value": TRANSIENT.replace("0.00000000e+00 \n", "inf \n", 1),
    "repeated time": TRANSIENT.replace("2.00000000e-12", "1.00000000e-12"),
    "falling time": TRANSIENT.replace("2.00000000e-12", "0.50000000e-12"),
    "no wr_singlescale": " time v(a) time v(b)\n 0 0 0 1\n 1 1 1 0\n",
    "duplicate column": " time v(a) v(a)\n 0 0 0\n 1 1 1\n",
    "three columns of one AC vector": " frequency v(x) v(x) v(x)\n 1 0 0 0\n 2 1 1 1\n",
    "binary garbage": "\x00\x01\x02 time\n",
}


@pytest.mark.parametrize("case", list(BROKEN_TABLES))
def test_broken_tables_are_refused(tmp_path, case):
    path = write(tmp_path, BROKEN_TABLES[case])
    with pytest.raises(MeasurementError) as raised:
        read_wrdata(path)
    print(f"{case}: {raised.value}")


def test_undecodable_file_is_refused(tmp_path):
    path = tmp_path / "table.txt"
    path.write_bytes(b"\xff\xfe\x00 time v(a)\n")
    with pytest.raises(MeasurementError) as raised:
        read_wrdata(path)
    print(f"undecodable: {raised.value}")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="not found") as raised:
        read_wrdata(tmp_path / "absent.txt")
    print(f"missing: {raised.value}")


def test_required_and_unknown_columns_are_refused(tmp_path):
    path = write(tmp_path, TRANSIENT)
    with pytest.raises(MeasurementError, match="v\\(c\\)") as raised:
        read_wrdata(path, required=["v(a)", "v(c)"])
    print(f"required: {raised.value}")
    table = read_wrdata(path)
    with pytest.raises(MeasurementError, match="no column"):
        table["v(c)"]
