import argparse
import math
from fractions import Fraction

from .division import read_table

CAPACITANCE = 17e-12  # F, the drawn MIM array
GM = 5e-9  # A/V, the OTA's


class TauError(ValueError):
    pass


def tau(capacitance: float, gm: float, division: Fraction | float, gg: float = 0.0, go: float = 0.0) -> float:
    """Time constant of the closed loop, C / (gg + go + gm / D), as in the reference paper, Section II.

    gg and go are the conductances at the output from the OTA's input side and from the output
    stage, in S.
    """
    values = (capacitance, gm, float(division))
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise TauError(f"C {capacitance}, Gm {gm} and D {division} must be positive")
    if not all(math.isfinite(value) and value >= 0 for value in (gg, go)):
        raise TauError(f"gg {gg} and go {go} must be zero or positive")
    return capacitance / (gg + go + gm / float(division))


def table(capacitance: float = CAPACITANCE, gm: float = GM, gg: float = 0.0, go: float = 0.0,
          divisions: list[Fraction] | None = None) -> list[float]:
    """tau of every code, with D from the division table."""
    divisions = read_table() if divisions is None else divisions
    return [tau(capacitance, gm, division, gg, go) for division in divisions]


def main() -> None:
    parser = argparse.ArgumentParser(description="Print tau of every code.")
    parser.add_argument("--capacitance", type=float, default=CAPACITANCE, help="F")
    parser.add_argument("--gm", type=float, default=GM, help="A/V")
    parser.add_argument("--go", type=float, default=0.0, help="S, gg and go together")
    args = parser.parse_args()
    divisions = read_table()
    print("code,D,gm_eff_pa_per_v,tau_s")
    for code, (division, value) in enumerate(zip(divisions, table(args.capacitance, args.gm, 0.0, args.go, divisions))):
        print(f"{code},{float(division):.3f},{args.gm / float(division) * 1e12:.3f},{value:.4g}")


if __name__ == "__main__":
    main()
