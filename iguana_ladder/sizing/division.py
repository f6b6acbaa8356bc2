from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "division_table.csv"
CODES = 16


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Section:
    """Units leaving one node of a ladder, by count.

    In a parallel-unit network every section is a node of its own whose units
    all end in saturated drains; its output drain feeds the next section. In an
    R-2R network the sections share one gate, and `series` units run from this
    node to the next one.
    """

    output: int
    discard: int
    series: int = 0


@dataclass(frozen=True)
class Network:
    sections: tuple[Section, ...]
    r2r: bool = False

    def __post_init__(self):
        check(self)


def check(network: Network) -> None:
    if not network.sections:
        raise NetworkError("a network needs at least one section")
    for index, section in enumerate(network.sections):
        for field in ("output", "discard", "series"):
            value = getattr(section, field)
            if not isinstance(value, int) or isinstance(value, bool):
                raise NetworkError(f"section {index}: {field} must be a whole number, not {value!r}")
            if value < 0:
                raise NetworkError(f"section {index}: {field} is negative ({value})")
    last = len(network.sections) - 1
    if not network.r2r:
        for index, section in enumerate(network.sections):
            if section.series:
                raise NetworkError(f"section {index}: series units belong to an R-2R network")
            if section.output == 0:
                raise NetworkError(f"section {index} has no output unit")
        return
    for index, section in enumerate(network.sections):
        if section.output + section.discard == 0:
            raise NetworkError(f"section {index} has no unit to a drain, so its node is not terminated")
        if index < last and section.series == 0:
            raise NetworkError(f"node {index + 1} is unconnected: section {index} has no series unit")
    if network.sections[last].series:
        raise NetworkError("the last section's series units lead to no node")
    if not any(s.output for s in network.sections):
        raise NetworkError("the network has no output unit")


def node_potentials(network: Network) -> list[Fraction]:
    """Pseudo-voltages of an R-2R network's nodes for a unit input current.

    Every unit is one pseudo-conductance. Saturated drains sit at zero, and the
    input current enters the first node.
    """
    count = len(network.sections)
    matrix = [[Fraction(0)] * count for _ in range(count)]
    for i, section in enumerate(network.sections):
        matrix[i][i] += section.output + section.discard + section.series
        if section.series:
            matrix[i + 1][i + 1] += section.series
            matrix[i][i + 1] -= section.series
            matrix[i + 1][i] -= section.series
    current = [Fraction(1)] + [Fraction(0)] * (count - 1)
    return _solve(matrix, current)


def division(network: Network) -> Fraction:
    """Input current over output current, exactly."""
    if not network.r2r:
        ratio = Fraction(1)
        for section in network.sections:
            ratio *= Fraction(section.output + section.discard, section.output)
        return ratio
    potentials = node_potentials(network)
    output = sum(s.output * v for s, v in zip(network.sections, potentials))
    return 1 / output


def _solve(matrix: list[list[Fraction]], rhs: list[Fraction]) -> list[Fraction]:
    size = len(rhs)
    rows = [row[:] + [value] for row, value in zip(matrix, rhs)]
    for col in range(size):
        pivot = next((r for r in range(col, size) if rows[r][col] != 0), None)
        if pivot is None:
            raise NetworkError("the network's nodal matrix is singular")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(size):
            if r != col and rows[r][col] != 0:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


# STEERED SPLITTER

@dataclass(frozen=True)
class SteeredSection:
    """Parallel units whose drains a code steers between the output and the discard.

    Code step m sends the first m groups to the discard, so the output count falls
    at every step (thermometer decoding).
    """

    fixed: int  # units at the output at every step
    groups: tuple[int, ...]  # steered units, in the order they leave the output

    def __post_init__(self):
        counts = (self.fixed, *self.groups)
        if any(not isinstance(n, int) or isinstance(n, bool) or n < 1 for n in counts):
            raise NetworkError(f"every count of a steered section must be a whole number of at least 1, not {counts}")

    @property
    def units(self) -> int:
        return self.fixed + sum(self.groups)

    @property
    def steps(self) -> int:
        return len(self.groups) + 1

    def outputs(self, step: int) -> int:
        if not 0 <= step < self.steps:
            raise NetworkError(f"step {step} is outside 0 to {self.steps - 1}")
        return self.fixed + sum(self.groups[step:])

    def ratio(self, step: int) -> Fraction:
        return Fraction(self.units, self.outputs(step))


@dataclass(frozen=True)
class Splitter:
    """A fixed parallel section followed by steered sections, each taking the next bits of the code."""

    fixed: Section
    steered: tuple[SteeredSection, ...]

    def __post_init__(self):
        Network((self.fixed,))
        for section in self.steered:
            if section.steps & (section.steps - 1):
                raise NetworkError(f"a steered section of {section.steps} steps takes no whole number of bits")

    @property
    def bits(self) -> list[int]:
        return [section.steps.bit_length() - 1 for section in self.steered]

    @property
    def codes(self) -> int:
        return 1 << sum(self.bits)

    def steps(self, code: int) -> list[int]:
        if not 0 <= code < self.codes:
            raise NetworkError(f"code {code} is outside 0 to {self.codes - 1}")
        found = []
        for bits in self.bits:
            found.append(code & ((1 << bits) - 1))
            code >>= bits
        return found

    def division(self, code: int) -> Fraction:
        ratio = division(Network((self.fixed,)))
        for section, step in zip(self.steered, self.steps(code)):
            ratio *= section.ratio(step)
        return ratio

    def table(self) -> list[Fraction]:
        return [self.division(code) for code in range(self.codes)]


# The splitter of each side: 64 units with one to the output, then bits 0 and 1
# (125 units, 125/100/80/64 out) and bits 2 and 3 (102 units, 102/42/17/7 out).
SPLITTER = Splitter(
    fixed=Section(output=1, discard=63),
    steered=(SteeredSection(fixed=64, groups=(25, 20, 16)),
             SteeredSection(fixed=7, groups=(60, 25, 10))),
)


def target(code: int) -> float:
    return 64 * 1.25 ** code


def table_text(splitter: Splitter = SPLITTER) -> str:
    lines = ["# Generated by `make division-table` from iguana_ladder/sizing/division.py; do not edit.",
             "# code, D as an exact fraction, D, 64 x 1.25^code, departure from it (%)"]
    for code, ratio in enumerate(splitter.table()):
        lines.append(f"{code},{ratio},{float(ratio):.6f},{target(code):.6f},{100 * (float(ratio) / target(code) - 1):+.4f}")
    return "\n".join(lines) + "\n"


class TableError(ValueError):
    pass


def read_table(path: Path = TABLE) -> list[Fraction]:
    """The exact division of every code from the division table; a missing or garbled table fails."""
    if not path.is_file():
        raise TableError(f"{path} does not exist; run make division-table")
    ratios = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(",")
        try:
            code, ratio = int(fields[0]), Fraction(fields[1])
        except (ValueError, IndexError, ZeroDivisionError):
            raise TableError(f"{path}, line {number}: {line!r} is not a code and a fraction") from None
        if code in ratios or ratio <= 1:
            raise TableError(f"{path}, line {number}: code {code} is repeated or divides by {ratio}")
        ratios[code] = ratio
    if sorted(ratios) != list(range(CODES)):
        raise TableError(f"{path} holds codes {sorted(ratios)}, not 0 to {CODES - 1}")
    return [ratios[code] for code in range(CODES)]


def main() -> None:
    import argparse

    parser = argparse.ArgumentParser(description="Write the splitter's division table.")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    args.out.write_text(table_text())


if __name__ == "__main__":
    main()
