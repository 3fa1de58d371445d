"""ngspice wrdata tables."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cinchclock.errors import MeasurementError

COMPLEX_SCALE = "frequency"


@dataclass(frozen=True)
class Table:
    """Columns of one wrdata file, keyed by lower-case vector name."""

    path: Path
    scale_name: str
    columns: dict[str, np.ndarray]

    @property
    def scale(self) -> np.ndarray:
        return self.columns[self.scale_name]

    @property
    def names(self) -> list[str]:
        return list(self.columns)

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.columns

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.columns:
            raise MeasurementError(
                f"{self.path}: no column {name!r} (columns: {', '.join(self.columns)})"
            )
        return self.columns[key]


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _read_text(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None


def _group_names(path: Path, names: list[str]) -> list[tuple[str, int]]:
    """Return (name, column count) per vector; a complex vector spans two columns."""
    groups: list[tuple[str, int]] = []
    for name in names:
        if groups and groups[-1][0] == name:
            groups[-1] = (name, groups[-1][1] + 1)
        else:
            groups.append((name, 1))

    scale_name = groups[0][0]
    widest = 2 if scale_name == COMPLEX_SCALE else 1
    seen: set[str] = set()
    for name, count in groups:
        if name == scale_name and name in seen:
            raise MeasurementError(
                f"{path}: the scale column {name!r} repeats (was wr_singlescale set?)"
            )
        if name in seen or count > widest:
            raise MeasurementError(f"{path}: column {name!r} appears more than once")
        seen.add(name)
    if groups[0][1] != 1:
        raise MeasurementError(f"{path}: the scale column {scale_name!r} appears twice")
    return groups


def read_wrdata(path, required=()) -> Table:
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Under a frequency scale, a name given on two adjacent columns is one complex
    vector (real part, then imaginary part), which is how ngspice writes AC results.
    """
    path = Path(path)
    text = _read_text(path)

    # Split non-blank lines
    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # Check the header
    header_line, header = lines[0]
    if any(_is_number(token) for token in header):
        raise MeasurementError(
            f"{path}: line {header_line} is not a header of vector names (was wr_vecnames set?)"
        )
    names = [token.lower() for token in header]
    if len(names) < 2:
        raise MeasurementError(f"{path}: the header names no vector besides the scale")
    groups = _group_names(path, names)

    # Parse the rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    values = np.empty((len(rows), len(names)))
    for row, (number, tokens) in enumerate(rows):
        if len(tokens) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(tokens)} values, the header names {len(names)}"
            )
        for column, token in enumerate(tokens):
            try:
                values[row, column] = float(token)
            except ValueError:
                raise MeasurementError(
                    f"{path}: line {number}: {token!r} is not a number"
                ) from None
            if not np.isfinite(values[row, column]):
                raise MeasurementError(
                    f"{path}: line {number}: value {token!r} of {names[column]!r} is not finite"
                )

    # Check the scale
    scale = values[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasurementError(
            f"{path}: line {rows[row][0]}: scale {names[0]!r} does not increase"
        )

    # Assemble the columns
    columns: dict[str, np.ndarray] = {}
    column = 0
    for name, count in groups:
        if count == 2:
            columns[name] = values[:, column] + 1j * values[:, column + 1]
        else:
            columns[name] = values[:, column].copy()
        column += count

    # Check required columns
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise MeasurementError(
            f"{path}: required column(s) {', '.join(missing)} absent "
            f"(columns: {', '.join(columns)})"
        )

    return Table(path=path, scale_name=names[0], columns=columns)
