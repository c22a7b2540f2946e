"""Deck assembly for the command benches of Gotref (trim, tc, startup, loop).

signoff runs each command bench once per corner and sample, from the project's
root, with the corner in SIGNOFF_* variables; the bench writes its decks into
SIGNOFF_DIR and includes signoff's header (models, corner, seed) and the
netlists of the leaf cells (SIGNOFF_NETLIST).  The levels above the leaf cells
are the project's SPICE files, included here by absolute path.
"""

import os
from pathlib import Path

import gotref_meas as gm

ROOT = Path.cwd()
LOGIC = "build/logic/gotref_trim.spice"
LEVELS = ["spice/gotref_core.spice", "spice/gotref.spice", LOGIC]
TRIM_BITS = 5
CODE_NOMINAL = 13          # 400 mV at tt, 27 C (architecture §3)
N_TAPS = 32


class Corner:
    """The corner that signoff set for this run."""

    def __init__(self, env=os.environ):
        need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [k for k in need if not env.get(k)]
        if missing:
            raise gm.BadDataError("not run by signoff: " + " ".join(missing) + " unset")
        self.name = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.env = env
        for f in (self.header, self.netlist):
            if not f.is_file():
                raise gm.BadDataError(f"{f}: no such file")
        for f in LEVELS:
            if not (ROOT / f).is_file():
                raise gm.BadDataError(f"{ROOT / f}: no such file (run make first)")

    def param(self, name):
        """A bench parameter of the row (SIGNOFF_<NAME>), e.g. tramp."""
        key = "SIGNOFF_" + name.upper()
        if key not in self.env:
            raise gm.BadDataError(f"{key} unset")
        return self.env[key]


def deck(title, body, corner, levels=LEVELS):
    """A whole deck: title, signoff's header and cells, the given levels, then body."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / f}" for f in levels]
    return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"


def code_bits(code):
    if not 0 <= code < N_TAPS:
        raise gm.BadDataError(f"trim code {code} outside 0..{N_TAPS - 1}")
    return [(code >> b) & 1 for b in range(TRIM_BITS)]


def trim_ties(code, supply="vdd", r="10k"):
    """Static trim pins: each pin tied through r to the supply (1) or to 0 (0)."""
    return "\n".join(f"Rtrim{b} trim{b} {supply if bit else '0'} {r}"
                     for b, bit in enumerate(code_bits(code)))


def dut(vref="vref"):
    """The whole macro, ports in order vdd vss trim4..trim0 vref."""
    return f"xdut vdd 0 trim4 trim3 trim2 trim1 trim0 {vref} gotref"


def tap_probes():
    """Every tap of the string: t0..t30 inside the rdac, and its top (isum) as tap 31."""
    return [f"v(xdut.xrdac.t{k})" for k in range(N_TAPS - 1)] + ["v(xdut.isum)"]


def simulate(name, text, corner):
    """Write the deck into the run folder and run it; returns the log text."""
    path = corner.dir / f"{name}.sp"
    path.write_text(text)
    gm.copy_spiceinit(corner.dir)
    return gm.run_ngspice(path.name, corner.dir, corner.dir / f"{name}.log")
