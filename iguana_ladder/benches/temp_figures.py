import sys
from pathlib import Path

from .tau_figures import TauFigureError, post, read_sweep, tau_from_sweep

TEMPERATURES = (0, 27, 50, 85, 100)  # C
REFERENCE = 27  # C
BINDING_SPAN = (0, 85)  # C, the tau_temperature row's range
INPUT = 0.8  # V
CODES = range(16)
FILE = "temp_t{celsius:g}_code{code}.txt"
RCOMP_FILE = "temp_t{celsius:g}_rcomp.txt"
RCOMP_COLUMNS = ("frequency", "i(vrcomp)", "i(vrcomp)")
RCOMP_TEST = 1.0  # V, the bench source's AC amplitude across R_comp's copy


def column(celsius: float) -> str:
    """The folder of one temperature's run, and its column of the start table."""
    return f"t{celsius:g}"


def deviation(taus: dict[float, float], span: tuple[float, float]) -> float:
    """Largest deviation of tau from its value at the reference temperature over a span of
    temperatures, in percent."""
    if REFERENCE not in taus:
        raise TauFigureError(f"no tau at {REFERENCE} C")
    inside = [celsius for celsius in taus if span[0] <= celsius <= span[1]]
    if len(inside) < 2:
        raise TauFigureError(f"fewer than two temperatures inside {span[0]} to {span[1]} C")
    reference = taus[REFERENCE]
    if not reference > 0 or not all(taus[celsius] > 0 for celsius in inside):
        raise TauFigureError("a tau is not positive")
    return max(abs(taus[celsius] / reference - 1) * 100 for celsius in inside)


def rcomp_kohm(path: Path) -> float:
    """R_comp's copy from its AC current at the sweep's first point."""
    frequencies, currents = read_sweep(path, RCOMP_COLUMNS)
    if not currents or abs(currents[0]) == 0:
        raise TauFigureError(f"{path} holds no current")
    return RCOMP_TEST / abs(currents[0]) / 1e3


def taus(folder: Path) -> dict[tuple[float, int], float]:
    found = {}
    for celsius in TEMPERATURES:
        for code in CODES:
            path = folder / column(celsius) / FILE.format(celsius=celsius, code=code)
            sweep = read_sweep(path)
            try:
                found[celsius, code] = tau_from_sweep(*sweep)
            except TauFigureError as error:
                raise TauFigureError(f"{path}: {error}") from None
    return found


def figures(folder: Path) -> list[tuple[str, float]]:
    found = taus(folder)
    by_code = {code: {celsius: found[celsius, code] for celsius in TEMPERATURES} for code in CODES}
    result = [("dev_pct", deviation(by_code[code], BINDING_SPAN)) for code in CODES]
    result += [("dev100_pct", deviation(by_code[code], (min(TEMPERATURES), max(TEMPERATURES)))) for code in CODES]
    result += [("rcomp_kohm", rcomp_kohm(folder / column(celsius) / RCOMP_FILE.format(celsius=celsius)))
               for celsius in TEMPERATURES]
    result += [("tau_s", found[celsius, code]) for celsius in TEMPERATURES for code in CODES]
    return result


def read_record_lines(path: Path) -> dict[str, list[float]]:
    """A recorded figure table; a missing or garbled one fails."""
    if not path.is_file():
        raise TauFigureError(f"{path} does not exist")
    found: dict[str, list[float]] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#") or line == "figure,index,value":
            continue
        try:
            name, index, value = line.split(",")
            index, value = int(index), float(value)
        except ValueError:
            raise TauFigureError(f"{path}, line {number}: {line!r} is not a figure, an index and a value") from None
        if index != len(found.get(name, [])):
            raise TauFigureError(f"{path}, line {number}: {line!r} is out of order")
        found.setdefault(name, []).append(value)
    if not found:
        raise TauFigureError(f"{path} holds no figure")
    return found


def main(arguments: list[str] | None = None) -> int:
    return post(figures, "temp figures", arguments)


if __name__ == "__main__":
    sys.exit(main())
