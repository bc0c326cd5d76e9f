import ast
import operator
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# the kit runs with scale=1u, so sizes are in um2 and um and the standard-cell form lands far above this
LARGEST_SIZE = 1e4

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
SUFFIX = r"(?:meg|mil|[tgkmunpf])"
PLAIN_VALUE = re.compile(rf"([+-]?{NUMBER})({SUFFIX})?", re.IGNORECASE)
EXPRESSION_NUMBER = re.compile(rf"(?<![\w.])({NUMBER})({SUFFIX})?(?![\w.])", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
DIODE = re.compile(r"sky130_fd_pr__diode_\w+", re.IGNORECASE)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.UAdd: operator.pos, ast.USub: operator.neg}


def scaled(match):
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def evaluate(node):
    if isinstance(node, ast.Expression):
        return evaluate(node.body)
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.operand))
    raise ValueError("only numbers and arithmetic can be read")


def spice_value(text):
    if text[0] in "{'":
        expression = EXPRESSION_NUMBER.sub(lambda match: repr(scaled(match)), text[1:-1])
        try:
            return evaluate(ast.parse(expression, mode="eval"))
        except (SyntaxError, ValueError, ArithmeticError) as error:
            raise ValueError(f"cannot read {text}") from error

    match = PLAIN_VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"cannot read {text}")
    return scaled(match)


def statements(text):
    lines = []
    in_control = False
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue

        # control blocks hold commands, not devices
        keyword = line.split()[0].lower()
        if keyword == ".control":
            in_control = True
        if in_control:
            in_control = keyword != ".endc"
            continue

        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def diode_size_faults(text, source):
    faults = []
    for number, statement in statements(text):
        if statement.startswith("."):
            continue
        parameters = {name.lower(): value for name, value in PARAMETER.findall(statement)}
        devices = PARAMETER.sub(" ", statement).split()
        if not any(DIODE.fullmatch(token) for token in devices[1:]):
            continue

        where = f"{source}:{number}: {devices[0]}"
        for name, unit in (("area", "um2"), ("perim", "um")):
            if name not in parameters:
                faults.append(f"{where} has no {name}=")
                continue
            try:
                size = spice_value(parameters[name])
            except ValueError as error:
                faults.append(f"{where} {name}: {error}")
                continue
            if size <= 0:
                faults.append(f"{where} {name}={parameters[name]} is not a positive size")
            elif size > LARGEST_SIZE:
                faults.append(f"{where} {name}={parameters[name]} is the standard-cell form, "
                              f"not {unit} at scale=1u")
    return faults


def file_faults(path):
    return diode_size_faults(path.read_text(encoding="utf-8"), path.relative_to(ROOT))


DECKS = sorted(path for folder in ("cells", "benches") if (ROOT / folder).is_dir()
               for path in (ROOT / folder).rglob("*.sp"))


@pytest.mark.parametrize("deck", DECKS, ids=[str(path.relative_to(ROOT)) for path in DECKS])
def test_project_diodes_are_sized_in_micrometres(deck):
    faults = file_faults(deck)
    assert not faults, "\n".join(faults)


def test_standard_cell_form_is_flagged():
    faults = file_faults(CASES / "diode_wrong_units.sp")

    assert len(faults) == 5
    assert sum("xesd " in fault for fault in faults) == 2
    assert any("xcell " in fault and "area=4.347e+11" in fault for fault in faults)
    assert any("xmega " in fault and "area=1meg" in fault for fault in faults)
    assert any("xmega " in fault and "perim={2 * 2e6}" in fault for fault in faults)


def test_micrometre_form_passes():
    text = (CASES / "diode_right_units.sp").read_text(encoding="utf-8")

    assert len([s for _, s in statements(text) if DIODE.search(s)]) == 4
    assert file_faults(CASES / "diode_right_units.sp") == []


@pytest.mark.parametrize("line, fault", [
    ("xd a b sky130_fd_pr__diode_pw2nd_05v5 perim=4", "no area="),
    ("xd a b sky130_fd_pr__diode_pw2nd_05v5 area=1", "no perim="),
    ("xd a b sky130_fd_pr__diode_pw2nd_05v5 area={w*l} perim=4", "cannot read {w*l}"),
    ("xd a b sky130_fd_pr__diode_pw2nd_05v5 area=1x perim=4", "cannot read 1x"),
    ("xd a b sky130_fd_pr__diode_pw2nd_05v5 area=0 perim=4", "not a positive size"),
    ("xd a b sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=10001", "standard-cell form"),
])
def test_unreadable_or_missing_size_is_flagged(line, fault):
    faults = diode_size_faults(line, "inline")

    assert len(faults) == 1
    assert fault in faults[0]


@pytest.mark.parametrize("text, value", [
    ("50", 50.0), ("28.3", 28.3), ("4.347e+11", 4.347e11), ("2.5meg", 2.5e6), ("3K", 3e3),
    ("500n", 5e-7), ("2u", 2e-6), ("10p", 1e-11), ("{2*(0.5+1)}", 3.0), ("{1u/2}", 5e-7),
    ("'-2+5'", 3.0), ("1M", 1e-3),
])
def test_spice_values_are_read_with_suffixes(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)
