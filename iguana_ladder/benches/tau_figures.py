import cmath
import math
import os
import sys
from pathlib import Path

INPUTS = (0.6, 0.8, 1.0)
CODES = range(16)
FILE = "tau_inp{inp:.1f}_code{code}.txt"
CAP_FILE = "tau_inp{inp:.1f}_cap.txt"
CAP_COLUMNS = ("frequency", "i(vcap)", "i(vcap)")
COLUMNS = ("frequency", "v(out)", "v(out)")  # wrdata gives the real and the imaginary part under one name
CROSSING = -45.0


class TauFigureError(ValueError):
    pass


def read_sweep(path: Path, columns: tuple[str, str, str] = COLUMNS) -> tuple[list[float], list[complex]]:
    """Frequency and one complex vector from a file that ngspice's wrdata wrote with one scale
    column and vector names."""
    if not path.is_file():
        raise TauFigureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(name.lower() for name in lines[0]) != columns:
        raise TauFigureError(f"{path} does not start with the columns {' '.join(columns)}")
    frequencies, response = [], []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise TauFigureError(f"{path}, line {number}: {' '.join(fields)!r} is not three finite numbers")
        frequencies.append(row[0])
        response.append(complex(row[1], row[2]))
    return frequencies, response


def tau_from_sweep(frequencies: list[float], response: list[complex]) -> float:
    """1 / (2 pi f45) at the first -45 degree crossing of the phase."""
    if len(frequencies) < 3 or len(frequencies) != len(response):
        raise TauFigureError(f"a sweep of {len(frequencies)} points, or of unequal columns, is too short to read")
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise TauFigureError("the frequency column does not rise from above zero")

    # Unwrap the phase
    phases = []
    for frequency, value in zip(frequencies, response):
        if not cmath.isfinite(value) or value == 0:
            raise TauFigureError(f"the phase at {frequency:.6g} Hz is not defined")
        angle = math.degrees(cmath.phase(value))
        if phases:
            angle -= 360 * round((angle - phases[-1]) / 360)
        phases.append(angle)
    if not phases[0] > CROSSING:
        raise TauFigureError(f"the phase at {frequencies[0]:.6g} Hz is already {phases[0]:.2f} degrees")

    # First crossing
    # For a first-order response tan(-phase) rises as w tau, so the crossing is interpolated in
    # that form and is exact at any spacing. Past -90 degrees the tangent turns, and the phase is
    # interpolated in log frequency instead.
    for k in range(len(phases) - 1):
        if phases[k + 1] <= CROSSING:
            if -90 < phases[k + 1] and phases[k] < 0:
                low, high = (math.tan(math.radians(-phase)) for phase in phases[k:k + 2])
                share = (1 - low) / (high - low)
                return 1 / (2 * math.pi * (frequencies[k] + share * (frequencies[k + 1] - frequencies[k])))
            share = (CROSSING - phases[k]) / (phases[k + 1] - phases[k])
            low, high = math.log(frequencies[k]), math.log(frequencies[k + 1])
            return 1 / (2 * math.pi * math.exp(low + share * (high - low)))
    raise TauFigureError(f"the phase never reaches {CROSSING:.0f} degrees, ending at {phases[-1]:.2f} degrees")


def nonmonotonic_steps(taus: list[float]) -> int:
    """Codes whose successor does not give a longer tau."""
    return sum(1 for a, b in zip(taus, taus[1:]) if not b > a)


def taus(folder: Path) -> dict[tuple[float, int], float]:
    """tau of every input level and code from a run folder's sweep files."""
    found = {}
    for inp in INPUTS:
        for code in CODES:
            path = folder / FILE.format(inp=inp, code=code)
            sweep = read_sweep(path)
            try:
                found[inp, code] = tau_from_sweep(*sweep)
            except TauFigureError as error:
                raise TauFigureError(f"{path}: {error}") from None
    return found


def capacitance(path: Path) -> float:
    """C in F of the array's copy from its AC current at the sweep's first point, for 1 V."""
    frequencies, currents = read_sweep(path, CAP_COLUMNS)
    if not currents or not frequencies[0] > 0 or abs(currents[0]) == 0:
        raise TauFigureError(f"{path} holds no current")
    return abs(currents[0].imag) / (2 * math.pi * frequencies[0])


def slave_gm(tau_code0: float, capacitance_f: float, division: float) -> float:
    """The slave's a Gm in A/V from tau at code 0, C D(0) / tau, which leaves out go and gg."""
    if not (tau_code0 > 0 and capacitance_f > 0 and division > 0):
        raise TauFigureError("tau, C and D must be positive")
    return capacitance_f * division / tau_code0


def figures(folder: Path) -> list[tuple[str, float]]:
    from ..sizing.division import read_table
    taus_found = taus(folder)
    found = [("top_s", taus_found[inp, CODES[-1]]) for inp in INPUTS]
    found += [("code0_s", taus_found[inp, CODES[0]]) for inp in INPUTS]
    found += [("nonmonotonic_steps", nonmonotonic_steps([taus_found[inp, code] for code in CODES])) for inp in INPUTS]
    found += [("tau_s", taus_found[inp, code]) for inp in INPUTS for code in CODES]
    division = float(read_table()[CODES[0]])
    found += [("gm_slave_na_per_v", slave_gm(taus_found[inp, CODES[0]], capacitance(folder / CAP_FILE.format(inp=inp)),
                                             division) * 1e9) for inp in INPUTS]
    return found


def post(reader, label: str, arguments: list[str] | None = None) -> int:
    """Print a run folder's figures as a post script, from SIGNOFF_DIR or the first argument;
    nothing is printed when a sweep can't be read."""
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = os.environ.get("SIGNOFF_DIR") or (arguments[0] if arguments else "")
    if not folder:
        print(f"{label}: no run folder, set SIGNOFF_DIR or give it as the first argument", file=sys.stderr)
        return 1
    try:
        found = reader(Path(folder))
    except TauFigureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments: list[str] | None = None) -> int:
    return post(figures, "tau figures", arguments)


if __name__ == "__main__":
    sys.exit(main())
