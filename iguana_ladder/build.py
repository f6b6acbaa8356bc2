import argparse
from pathlib import Path

from .cells import blocks, standalone_cells


def build(out: Path, names: list[str] | None = None) -> list[str]:
    cells = standalone_cells() | blocks()
    chosen = names or list(cells)
    for name in chosen:
        cell = cells[name]
        if hasattr(cell, "draw"):
            drawing = cell.draw().moved_to_origin()
            drawing.write_gds(out / "gds" / f"{name}.gds")
            drawing.write_lef(out / "lef" / f"{name}.lef")
        spice = out / "spice" / f"{name}.spice"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(cell.spice())
    return chosen


def main() -> None:
    parser = argparse.ArgumentParser(description="Write GDS, SPICE and LEF of the test cells.")
    parser.add_argument("out", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    for name in build(args.out, args.cells):
        print(f"built {name}")


if __name__ == "__main__":
    main()
