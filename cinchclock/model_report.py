"""Model report: fitted parameters, error and the model's long records."""

import json
import sys
from pathlib import Path

import numpy as np

CORNERS = ("typ", "slow", "fast")


def load(folder: Path, corner: str) -> dict:
    path = folder / corner / "model.json"
    if not path.is_file():
        raise SystemExit(f"model report: {path} not found, so the model bench did not run at {corner}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"model report: {path} is not readable ({error})") from None


def main(folder: Path) -> None:
    records = {corner: load(folder, corner) for corner in CORNERS}

    # Print the parameters and figures side by side
    print(f"{'':28s}" + "".join(f"{corner:>14s}" for corner in CORNERS))
    for group in ("parameters", "figures"):
        print(group)
        for name in records["typ"][group]:
            values = [records[corner][group].get(name, float("nan")) for corner in CORNERS]
            print(f"  {name:26s}" + "".join(f"{value:14.5g}" for value in values))

    # Print the long records, which come from the model only
    print("\nfrequency against VCTRL, from the model (GHz)")
    print(f"{'VCTRL (V)':>10s}" + "".join(f"{corner:>10s}" for corner in CORNERS))
    for level in np.arange(0.0, 1.3201, 0.1):
        row = []
        for corner in CORNERS:
            curve = records[corner]["curve"]
            inside = level <= curve["vctrl_v"][-1] + 1e-9
            row.append(np.interp(level, curve["vctrl_v"], curve["frequency_hz"]) / 1e9 if inside else float("nan"))
        print(f"{level:10.2f}" + "".join(f"{value:10.4f}" for value in row))

    print("\nmismatch spread over 100 model samples at 1.0 GHz (GHz)")
    for corner in CORNERS:
        samples = np.array(records[corner]["mismatch"]["frequency_hz"]) / 1e9
        print(f"  {corner:5s} VCTRL {records[corner]['mismatch']['vctrl_v']:.3f} V: "
              f"mean {samples.mean():.4f}, sigma {samples.std(ddof=1):.4f}, "
              f"{samples.min():.4f} to {samples.max():.4f}")

    print("\nperiod jitter against frequency, an estimate of the model from .noise of one delay cell")
    for corner in CORNERS:
        jitter = records[corner]["jitter"]
        pairs = ", ".join(f"{f / 1e9:.3f} GHz {j * 1e12:.2f} ps"
                          for f, j in zip(jitter["frequency_hz"], jitter["period_jitter_s"]))
        print(f"  {corner:5s} {pairs}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m cinchclock.model_report MODEL_RUN_FOLDER")
    main(Path(sys.argv[1]))
