"""Kit model files and SPICE numbers"""

import ast
import math
import operator
import os
import re

from ..errors import EscraError
from ..kit import KIT_NAME

MODELS = os.path.join("libs.tech", "ngspice", "models")
MOS_MISMATCH_LIB = "sg13g2_moshv_mismatch.lib"

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
_PLAIN_PARAM = re.compile(r"\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*\Z", re.I)


def _fail(param, message):
    raise EscraError("-", param, message)


def spice_number(text):
    """'0.35u' -> 3.5e-07, '1' -> 1.0; None when the text is not one number."""
    m = _SPICE_NUMBER.fullmatch(text.strip())
    if not m:
        return None
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def evaluate(text, names, where):
    """Value of a card's expression: numbers, the given names, + - * / and parentheses."""
    try:
        tree = ast.parse(text.strip(), mode="eval").body
    except SyntaxError:
        _fail("models", f"{where}: {text!r} is not an expression")

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                _fail("models", f"{where}: {text!r} names {node.id}, which is not defined")
            return names[node.id.lower()]()
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) * (-1.0 if isinstance(node.op, ast.USub) else 1.0)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                _fail("models", f"{where}: {text!r} divides by zero")
            return _OPERATORS[type(node.op)](left, right)
        _fail("models", f"{where}: {text!r} is not a plain arithmetic expression")

    number = value(tree)
    if not math.isfinite(number):
        _fail("models", f"{where}: {text!r} is not finite")
    return number


def model_lines(path, name="the model file", param="models"):
    """The lines of one model file; stops when it is missing or unreadable."""
    if not os.path.isfile(path):
        _fail(param, f"{name} {path} is missing")
    try:
        with open(path, encoding="utf-8") as fh:
            return fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        _fail(param, f"{name} {path} is not readable: {exc}")


def find_model(path, lines, model):
    """Line number of the one .model card of that name in a model file's lines."""
    start = None
    for num, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".model" and words[1].lower() == model:
            if start is not None:
                _fail("models", f"{path}:{num}: model {model} is given twice")
            start = num
    if start is None:
        _fail("models", f"{path} has no .model {model}")
    return start


# ---- HV MOS mismatch library ------------------------------------------------

def mismatch_lib_path(kit_path):
    if not kit_path:
        _fail("kit", "no kit path given")
    norm = os.path.normpath(kit_path)
    if os.path.basename(norm) != KIT_NAME:
        _fail("kit", f"kit path {kit_path!r} is not an {KIT_NAME} kit")
    return os.path.join(norm, MODELS, MOS_MISMATCH_LIB)


def read_mismatch_params(kit_path):
    """Every '.param NAME = NUMBER' of the kit's HV MOS mismatch library, as a dict.

    A .param line that does not have that form, a value that is not a plain
    number, a name given twice, or a missing or unreadable file stops with an
    EscraError.
    """
    path = mismatch_lib_path(kit_path)
    lines = model_lines(path, "the mismatch library", "kit")
    params = {}
    for num, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if not text.lower().startswith(".param"):
            _fail("kit", f"{path}:{num}: line {text!r} is not a .param line")
        m = _PLAIN_PARAM.match(text)
        if not m:
            _fail("kit", f"{path}:{num}: .param line {text!r} does not parse")
        name, value = m.group(1).lower(), m.group(2)
        try:
            number = float(value)
        except ValueError:
            _fail("kit", f"{path}:{num}: {name} = {value!r} is not a number")
        if not math.isfinite(number):
            _fail("kit", f"{path}:{num}: {name} = {value!r} is not a finite number")
        if name in params:
            _fail("kit", f"{path}:{num}: {name} is given twice")
        params[name] = number
    return params
