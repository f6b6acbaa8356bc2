import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..primitives.mim import MimArray
from ..spice import KitError, kit_folder

CORNERS = ("nom", "high", "low")

# sky130_fd_pr__cap_mim_m3_1 in the combined models has an area term only, so its
# perimeter coefficient is zero. A caller with a fringe figure of its own passes it in.
MODEL_PERIMETER = 0.0  # F/um of drawn capm edge

# Values that every corner section of sky130.lib.spice sets, with Monte Carlo off
SETTINGS = {
    "corner_factor": 1.0,
    "process_mc_factor": 1.0,
    "mismatch_factor": 1.0,
    "mc_pr_switch": 0.0,
    "mc_mm_switch": 0.0,
}
RANDOM = ("gauss", "agauss")  # evaluated at their nominal value, then switched off


@dataclass(frozen=True)
class MimModel:
    ca: float  # F/um2
    dw: float  # um, added to the drawn W and to the drawn L


def parameter_folder() -> Path:
    return kit_folder() / "continuous"


def mim_model(corner: str, folder: Path | None = None) -> MimModel:
    """Ca and dw of cap_mim_m3_1 at a passive corner, from the kit's parameter file."""
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    path = (parameter_folder() if folder is None else Path(folder)) / f"parameters_cap_{corner}.spice"
    if not path.is_file():
        raise KitError(f"{path} does not exist")
    text = path.read_text()
    ca = parameter(text, "sw_cap_mim_ca", path)
    dw = parameter(text, "sw_cap_mim_dw", path) * 1e6  # the model scales it to um
    if not ca > 0:
        raise KitError(f"{path}: sw_cap_mim_ca evaluates to {ca}, not a positive capacitance")
    return MimModel(ca=ca, dw=dw)


def capacitance(array: MimArray, corner: str = "nom", folder: Path | None = None,
                perimeter: float = MODEL_PERIMETER) -> float:
    """Capacitance in F of the array's active units. Dummies add nothing."""
    model = mim_model(corner, folder)
    area = model.ca * (array.w + model.dw) * (array.l + model.dw)
    edge = perimeter * 2 * (array.w + array.l)
    return array.units * (area + edge)


# PARAMETER FILE

def parameter(text: str, name: str, path: Path) -> float:
    lines = text.splitlines()
    pattern = re.compile(rf"^\.param\s+{name}\s*=\s*(.+)$", re.I)
    found = [(i, m.group(1)) for i, line in enumerate(lines) if (m := pattern.match(line.strip()))]
    if len(found) != 1:
        raise KitError(f"{path}: expected one line for {name}, found {len(found)}")
    index, expression = found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise KitError(f"{path}: {name} continues on the next line, which is not read")
    try:
        return evaluate(expression)
    except (SyntaxError, ValueError, ZeroDivisionError) as error:
        raise KitError(f"{path}: cannot evaluate {name} = {expression.strip()} ({error})") from None


def evaluate(expression: str) -> float:
    """A SPICE parameter expression of numbers, the corner settings, + - * / and braces."""
    tree = ast.parse(expression.replace("{", "(").replace("}", ")"), mode="eval")
    value = _value(tree.body)
    if not math.isfinite(value):
        raise ValueError(f"the value {value} is not finite")
    return value


def _value(node: ast.AST) -> float:
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id.lower() not in SETTINGS:
            raise ValueError(f"unknown name {node.id}")
        return SETTINGS[node.id.lower()]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        value = _value(node.operand)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
        left, right = _value(node.left), _value(node.right)
        if isinstance(node.op, ast.Add):
            return left + right
        if isinstance(node.op, ast.Sub):
            return left - right
        if isinstance(node.op, ast.Mult):
            return left * right
        return left / right
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
            and node.func.id.lower() in RANDOM and node.args and not node.keywords):
        return [_value(arg) for arg in node.args][0]
    raise ValueError(f"unsupported term {ast.unparse(node)}")
