"""The model's built-in parameters are the typical corner's: the model bench's file at tt,
copied value for value into model/gotref_model.sv between its two marker lines, one
`real NAME = VALUE;` a parameter in the bench's order with the bench's words for it.
`make model-defaults` runs the bench at tt and then this script; the model_builtin_current
row fails once the block and a fresh run of the bench differ.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402

SV = ROOT / "model" / "gotref_model.sv"
BEGIN = "    // parameters: the model bench's file at tt, written here by model/defaults.py"
BEGIN_2 = "    // (make model-defaults); not edited by hand"
END = "    // end of the written parameters"
COMMENT_COL = 40
_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
_LINE = re.compile(r"^    real (\w+)\s*= ([^;]+);")


class DefaultsError(Exception):
    pass


def read_params(path):
    """{name: float} from a parameter file of the model bench: '#' starts a comment, every
    other line is 'name value'; each of the model's parameters exactly once, each finite."""
    path = Path(path)
    if not path.is_file():
        raise DefaultsError(f"{path}: no such file")
    out = {}
    for lineno, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        tok = line.split()
        if not tok or tok[0].startswith("#"):
            continue
        where = f"{path}:{lineno}"
        if len(tok) != 2 or not _NUMBER.match(tok[1]):
            raise DefaultsError(f"{where}: not 'name number': {line!r}")
        name, value = tok[0], float(tok[1])
        if name not in bench.PARAM_NAMES:
            raise DefaultsError(f"{where}: unknown parameter {name}")
        if name in out:
            raise DefaultsError(f"{where}: {name} given twice")
        if not math.isfinite(value):
            raise DefaultsError(f"{where}: {name} is not finite")
        out[name] = value
    missing = [n for n in bench.PARAM_NAMES if n not in out]
    if missing:
        raise DefaultsError(f"{path}: missing {' '.join(missing)}")
    return out


def sv_real(value):
    """A SystemVerilog real literal that reads back as exactly value."""
    text = repr(float(value))
    if not math.isfinite(value) or not _NUMBER.match(text):
        raise DefaultsError(f"{value!r}: no real literal")
    return text if ("." in text or "e" in text) else text + ".0"


def block(params):
    """The lines between and including the markers, for params {name: float}."""
    lines = [BEGIN, BEGIN_2]
    for name, unit, what in bench.PARAMS:
        code = f"    real {name:<7} = {sv_real(params[name])};"
        lines.append(f"{code:<{COMMENT_COL}}// {what}" + (f", {unit}" if unit else ""))
    lines.append(END)
    return lines


def _span(lines):
    """(first, last) line indices of the marked block."""
    first = [i for i, x in enumerate(lines) if x == BEGIN]
    last = [i for i, x in enumerate(lines) if x == END]
    if len(first) != 1 or len(last) != 1 or not first[0] < last[0]:
        raise DefaultsError(f"the model: {len(first)} opening and {len(last)} closing marker "
                            "lines, expected one of each in that order")
    return first[0], last[0]


def written(sv_text):
    """{name: float} of the marked block of the model's text; every parameter once."""
    lines = sv_text.splitlines()
    a, b = _span(lines)
    out = {}
    for line in lines[a + 1:b]:
        m = _LINE.match(line)
        if not m:
            if line == BEGIN_2:
                continue
            raise DefaultsError(f"the model's block: not 'real NAME = VALUE;': {line!r}")
        name, text = m.group(1), m.group(2).strip()
        if name in out or name not in bench.PARAM_NAMES or not _NUMBER.match(text):
            raise DefaultsError(f"the model's block: {line!r}")
        out[name] = float(text)
    if list(out) != bench.PARAM_NAMES:
        raise DefaultsError("the model's block: not every parameter once, in the bench's order")
    return out


def rewrite(sv_text, params):
    """The model's text with its marked block written from params."""
    lines = sv_text.splitlines()
    a, b = _span(lines)
    return "\n".join(lines[:a] + block(params) + lines[b + 1:]) + "\n"


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: python3 model/defaults.py PARAMS_FILE [SV_FILE]")
    sv = Path(argv[2]) if len(argv) == 3 else SV
    try:
        params = read_params(argv[1])
        sv.write_text(rewrite(sv.read_text(), params))
    except (DefaultsError, OSError) as e:
        sys.exit(f"defaults: {e}")
    print(f"defaults: {sv} written from {argv[1]}")


if __name__ == "__main__":
    main(sys.argv)
