import math
import os
import sys
from pathlib import Path

TOLERANCE = 0.05  # the incremental Gm's allowed departure from its value at zero
FILES = "ota_cm*.txt"
COLUMNS = ("v-sweep", "i(voa)", "i(vob)")


class SweepError(ValueError):
    pass


def read_sweep(path: Path) -> tuple[list[float], list[float], list[float]]:
    """Differential input and the two output currents from a file that ngspice's wrdata wrote
    with one scale column and vector names."""
    if not path.is_file():
        raise SweepError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(name.lower() for name in lines[0]) != COLUMNS:
        raise SweepError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}, line {number}: {' '.join(fields)!r} is not three numbers") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path}, line {number}: {' '.join(fields)!r} is not three numbers")
        rows.append(row)
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def incremental_gm(inputs: list[float], first: list[float], second: list[float]) -> list[float]:
    """d(second - first) / d(input) by central differences on a uniform sweep."""
    if len(inputs) < 5 or not (len(inputs) == len(first) == len(second)):
        raise SweepError(f"a sweep of {len(inputs)} points, or of columns of unequal length, is too short to read")
    step = inputs[1] - inputs[0]
    if step <= 0 or any(abs(b - a - step) > 1e-6 * step for a, b in zip(inputs, inputs[1:])):
        raise SweepError("the sweep does not rise in equal steps")
    out = [b - a for a, b in zip(first, second)]
    gm = [(out[1] - out[0]) / step]
    gm += [(out[k + 1] - out[k - 1]) / (2 * step) for k in range(1, len(out) - 1)]
    gm.append((out[-1] - out[-2]) / step)
    return gm


def centre(inputs: list[float]) -> int:
    zero = min(range(len(inputs)), key=lambda k: abs(inputs[k]))
    if abs(inputs[zero]) > 1e-6 * (inputs[1] - inputs[0]) or zero in (0, len(inputs) - 1):
        raise SweepError("the sweep has no inner point at zero input")
    return zero


def linear_range(inputs: list[float], gm: list[float], tolerance: float = TOLERANCE) -> float:
    """The widest span centred on zero over which gm stays within tolerance of its value at zero.

    Each side is walked out from zero to the last point inside the band, and the crossing to the
    next point is interpolated. A side that stays inside to the end of the sweep reaches the
    sweep's end, so the span is then a lower bound. The narrower side sets the span.
    """
    zero = centre(inputs)
    g0 = gm[zero]
    if not g0 > 0:
        raise SweepError(f"Gm at zero input is {g0}, not positive")

    def reach(direction: int) -> float:
        k = zero
        while 0 <= k + direction < len(gm) and abs(gm[k + direction] / g0 - 1) <= tolerance:
            k += direction
        if not 0 <= k + direction < len(gm):
            return abs(inputs[k])
        inside, outside = abs(gm[k] / g0 - 1), abs(gm[k + direction] / g0 - 1)
        share = (tolerance - inside) / (outside - inside)
        return abs(inputs[k] + share * (inputs[k + direction] - inputs[k]))

    return 2 * min(reach(-1), reach(+1))


def figures(path: Path) -> dict[str, float]:
    inputs, first, second = read_sweep(path)
    gm = incremental_gm(inputs, first, second)
    zero = centre(inputs)
    rest = (first[zero] + second[zero]) / 2
    return {"gm_na_per_v": gm[zero] * 1e9, "linear_range_mvpp": linear_range(inputs, gm) * 1e3,
            "quiescent_na": rest * 1e9, "side_error_pct": 100 * (first[zero] - second[zero]) / rest}


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = sorted(folder.glob(FILES))
    if len(paths) != 3:
        print(f"ota figures: {folder} holds {len(paths)} sweeps, not 3", file=sys.stderr)
        return 1
    try:
        results = [figures(path) for path in paths]
    except SweepError as error:
        print(f"ota figures: {error}", file=sys.stderr)
        return 1
    for path, found in zip(paths, results):
        print(f"* {path.name}")
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
