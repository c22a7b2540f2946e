"""Measurements of the benches, on ngspice's wrdata files, prints and logs. Each one raises
on what it can't measure and none returns a default.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

VREF_TARGET_V = 0.400
N_TRIM_CODES = 32


class MeasureError(Exception):
    """Base class of all measurement failures."""


class BadDataError(MeasureError, ValueError):
    """Input data that is missing, malformed or not physical."""


class NoEventError(MeasureError):
    """The waveform never does what is measured (settle, cross)."""


class SpecError(MeasureError):
    """A measured value is outside its limit."""


class SimError(MeasureError):
    """ngspice failed or reported a failure in its log."""


# A plain decimal or exponent number; nan and inf are matched so that they
# are reported instead of silently skipped.
_NUM = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf(?:inity)?)"
_NUM_RE = re.compile(rf"^{_NUM}$", re.IGNORECASE)


def _finite_array(x, what):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise BadDataError(f"{what}: not numeric ({e})") from None
    if a.ndim != 1:
        raise BadDataError(f"{what}: expected a 1-D sequence, got shape {a.shape}")
    if a.size == 0:
        raise BadDataError(f"{what}: empty")
    if not np.all(np.isfinite(a)):
        raise BadDataError(f"{what}: contains nan or inf")
    return a


def _finite(x, what):
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise BadDataError(f"{what}: not a number: {x!r}") from None
    if not math.isfinite(f):
        raise BadDataError(f"{what}: not finite: {f}")
    return f


def _increasing(t, what):
    if t.size < 2:
        raise BadDataError(f"{what}: needs at least 2 points")
    if not np.all(np.diff(t) > 0):
        i = int(np.argmax(np.diff(t) <= 0))
        raise BadDataError(f"{what}: not strictly increasing at index {i + 1}")


def _pair(t, v, what):
    t = _finite_array(t, f"{what} time")
    v = _finite_array(v, f"{what} value")
    if t.size != v.size:
        raise BadDataError(f"{what}: {t.size} times but {v.size} values")
    _increasing(t, f"{what} time")
    return t, v


# files


def read_wrdata(path, ncols=None):
    """Columns of an ngspice wrdata file, as a list of NumPy arrays.

    Blank lines are skipped; every other line must hold the same number of
    finite numbers (ncols, if given)."""
    p = Path(path)
    if not p.is_file():
        raise BadDataError(f"{p}: no such file")
    if ncols is not None and (not isinstance(ncols, int) or ncols < 1):
        raise BadDataError(f"ncols must be a positive integer, got {ncols!r}")
    rows = []
    width = ncols
    for lineno, line in enumerate(p.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        for tok in tokens:
            if not _NUM_RE.match(tok):
                raise BadDataError(f"{p}:{lineno}: non-numeric token {tok!r}")
        row = [float(tok) for tok in tokens]
        if not all(math.isfinite(x) for x in row):
            raise BadDataError(f"{p}:{lineno}: nan or inf")
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise BadDataError(
                f"{p}:{lineno}: {len(row)} columns, expected {width}")
        rows.append(row)
    if not rows:
        raise BadDataError(f"{p}: no data")
    data = np.array(rows, dtype=float)
    return [data[:, j].copy() for j in range(width)]


def read_wrdata_vectors(path, nvec):
    """[x, y1, ..., yn] from a wrdata file of nvec vectors.

    ngspice writes one `x y` pair per vector; the repeated x columns must be
    identical."""
    if not isinstance(nvec, int) or nvec < 1:
        raise BadDataError(f"nvec must be a positive integer, got {nvec!r}")
    cols = read_wrdata(path, ncols=2 * nvec)
    x = cols[0]
    for k in range(1, nvec):
        if not np.array_equal(cols[2 * k], x):
            raise BadDataError(
                f"{path}: x column of vector {k + 1} differs from vector 1")
    return [x] + [cols[2 * k + 1] for k in range(nvec)]


_PRINT_RE = re.compile(rf"^\s*([A-Za-z_][\w.()#\[\]:]*)\s*=\s*({_NUM})(?=\s|$)",
                       re.IGNORECASE)


def read_prints(text):
    """name -> value from `name = number` lines (ngspice echo, print, meas).

    Only the first `name = number` of a line counts, so meas lines with
    trailing `from= ... to= ...` give their result.  A name seen twice with
    different values is ambiguous and raises."""
    if not isinstance(text, str):
        raise BadDataError(f"expected log text, got {type(text).__name__}")
    out = {}
    for lineno, line in enumerate(text.splitlines(), 1):
        m = _PRINT_RE.match(line)
        if not m:
            continue
        name, val = m.group(1), float(m.group(2))
        if not math.isfinite(val):
            raise BadDataError(f"line {lineno}: {name} = {m.group(2)}")
        if name in out and out[name] != val:
            raise BadDataError(
                f"line {lineno}: {name} printed twice ({out[name]} and {val})")
        out[name] = val
    return out


def require(values, names):
    """{name: value} for the names, raising if any is missing."""
    if isinstance(names, str):
        names = [names]
    missing = [n for n in names if n not in values]
    if missing:
        raise BadDataError(f"missing printed values: {', '.join(missing)}")
    return {n: values[n] for n in names}


# figures


def _taps(taps_v, min_step_v):
    taps = _finite_array(taps_v, "taps")
    if taps.size != N_TRIM_CODES:
        raise BadDataError(f"taps: {taps.size} values, expected {N_TRIM_CODES}")
    steps = np.diff(taps)
    if not np.all(steps > min_step_v):
        i = int(np.argmax(steps <= min_step_v))
        raise BadDataError(
            f"taps do not rise strictly with code: tap {i + 1} = {taps[i + 1]:.6g} V"
            f" after tap {i} = {taps[i]:.6g} V (minimum step {min_step_v:g} V)")
    return taps


def best_code(taps_v, target_v=VREF_TARGET_V, min_step_v=1e-6):
    """Trim code whose tap voltage is nearest target_v; ties take the lower code.

    The 32 taps must rise strictly with the code by more than min_step_v each:
    a dead reference (all taps ~0) fails here instead of giving a code."""
    taps = _taps(taps_v, min_step_v)
    target = _finite(target_v, "target_v")
    if target <= 0:
        raise BadDataError(f"target_v must be positive, got {target}")
    d = np.abs(taps - target)
    # distances equal to within 1 pV count as a tie
    return int(np.flatnonzero(d <= d.min() + 1e-12)[0])


def reach_room(taps_v, nominal, tol_pct=0.75, target_v=VREF_TARGET_V, min_step_v=1e-6):
    """How far the nominal tap lies inside the trim's reach, (foot, top) in volts.

    The taps are fixed ratios of the nominal tap, so a part trims to within tol_pct of
    target_v only if its nominal tap lies between target*(1 - tol)*nominal/tap31 (code 31
    lifts it to the band's foot) and target*(1 + tol)*nominal/tap0 (code 0 brings it to
    the band's top). Negative room is the distance outside."""
    taps = _taps(taps_v, min_step_v)
    if not (isinstance(nominal, (int, np.integer)) and 0 <= nominal < N_TRIM_CODES):
        raise BadDataError(f"nominal code must be 0..{N_TRIM_CODES - 1}, got {nominal!r}")
    target = _finite(target_v, "target_v")
    tol = _finite(tol_pct, "tol_pct") / 100.0
    if target <= 0 or not 0 < tol < 1:
        raise BadDataError(f"bad target {target} or tolerance {tol_pct} %")
    if taps[0] <= 0:
        raise BadDataError(f"tap 0 is {taps[0]:.6g} V, not positive")
    v = taps[nominal]
    foot = target * (1 - tol) * v / taps[-1]
    top = target * (1 + tol) * v / taps[0]
    return v - foot, top - v


def err_pct(v, target=VREF_TARGET_V):
    """|v - target| / target in percent."""
    v = _finite(v, "v")
    target = _finite(target, "target")
    if target <= 0:
        raise BadDataError(f"target must be positive, got {target}")
    return abs(v - target) / target * 100.0


def box_tc_ppm(temps_c, v):
    """Box-method temperature coefficient in ppm/degC."""
    t = _finite_array(temps_c, "temperatures")
    v = _finite_array(v, "voltages")
    if t.size != v.size:
        raise BadDataError(f"{t.size} temperatures but {v.size} voltages")
    if t.size < 3:
        raise BadDataError(f"box TC needs at least 3 points, got {t.size}")
    _increasing(t, "temperatures")
    mean = float(np.mean(v))
    if mean <= 0:
        raise BadDataError(f"mean voltage {mean:.6g} V is not positive")
    return (float(v.max()) - float(v.min())) / (mean * (t[-1] - t[0])) * 1e6


def check_sweep(temps_c, start=-40, stop=125, step=5):
    """The temperatures as an array; raises unless exactly start..stop by step."""
    t = _finite_array(temps_c, "temperatures")
    start, stop, step = (_finite(x, n) for x, n in
                         ((start, "start"), (stop, "stop"), (step, "step")))
    if step <= 0 or stop <= start:
        raise BadDataError(f"bad sweep {start}..{stop} step {step}")
    n = (stop - start) / step
    if abs(n - round(n)) > 1e-9:
        raise BadDataError(f"{start}..{stop} is not a whole number of {step} steps")
    want = start + step * np.arange(round(n) + 1)
    if t.size != want.size:
        raise BadDataError(
            f"sweep has {t.size} temperatures, expected {want.size}"
            f" ({start}..{stop} step {step})")
    bad = np.flatnonzero(np.abs(t - want) > 1e-6)
    if bad.size:
        i = int(bad[0])
        raise BadDataError(f"temperature {i} is {t[i]}, expected {want[i]}")
    return t


def settle_time(t, v, t0, final, tol_frac=0.01, min_hold=0.0):
    """Seconds after t0 at which v enters, for the last time, the band
    final +- tol_frac*|final| and stays in it to the end of the record.

    The entry is interpolated linearly between samples.  0 if v is in the
    band from t0 on.  The record must go on for at least min_hold after the
    entry."""
    t, v = _pair(t, v, "settle")
    t0 = _finite(t0, "t0")
    final = _finite(final, "final")
    tol_frac = _finite(tol_frac, "tol_frac")
    min_hold = _finite(min_hold, "min_hold")
    if abs(final) < 1e-9:
        raise BadDataError(f"final value {final} is ~0: no relative band")
    if not 0 < tol_frac < 1:
        raise BadDataError(f"tol_frac must be in (0, 1), got {tol_frac}")
    if min_hold < 0:
        raise BadDataError(f"min_hold must be >= 0, got {min_hold}")
    if t0 < t[0]:
        raise BadDataError(f"t0 = {t0} is before the record starts ({t[0]})")
    if t[-1] <= t0:
        raise BadDataError(f"record ends at {t[-1]}, not after t0 = {t0}")
    band = tol_frac * abs(final)
    keep = t > t0
    ts = np.concatenate(([t0], t[keep]))
    es = np.concatenate(([np.interp(t0, t, v)], v[keep])) - final
    out = np.abs(es) > band
    if out[-1]:
        raise NoEventError(
            f"never settles: ends at {v[-1]:.6g}, band {final:.6g} +- {band:.3g}")
    if not out.any():
        entry = t0
    else:
        k = int(np.flatnonzero(out)[-1])
        edge = band if es[k] > 0 else -band
        entry = ts[k] + (edge - es[k]) / (es[k + 1] - es[k]) * (ts[k + 1] - ts[k])
    if t[-1] - entry < min_hold:
        raise NoEventError(
            f"in band only for the last {t[-1] - entry:.3g} s of the record,"
            f" less than {min_hold:.3g} s")
    return float(entry - t0)


def crossing_time(t, v, level, rising=True):
    """First time v crosses level upward (rising) or downward, interpolated."""
    t, v = _pair(t, v, "crossing")
    level = _finite(level, "level")
    a, b = v[:-1], v[1:]
    hit = (a < level) & (b >= level) if rising else (a > level) & (b <= level)
    if not hit.any():
        raise NoEventError(
            f"v never crosses {level:.6g} {'rising' if rising else 'falling'}")
    i = int(np.flatnonzero(hit)[0])
    return float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def within(v, target, pct):
    """True if |v - target| / |target| * 100 <= pct."""
    v = _finite(v, "v")
    target = _finite(target, "target")
    pct = _finite(pct, "pct")
    if target == 0:
        raise BadDataError("target must be non-zero")
    if pct < 0:
        raise BadDataError(f"pct must be >= 0, got {pct}")
    return abs(v - target) / abs(target) * 100.0 <= pct


def require_within(v, target, pct, what):
    """Raise SpecError unless v is within pct percent of target."""
    if not within(v, target, pct):
        dev = (float(v) - float(target)) / abs(float(target)) * 100.0
        raise SpecError(
            f"{what}: {float(v):.6g} is {dev:+.3f} % from {float(target):.6g},"
            f" limit +-{float(pct):g} %")
    return float(v)


# ngspice

_LOG_FAILURES = [
    (re.compile(r"Error|error:"), "error"),
    # "Warning: singular matrix" is printed during gmin stepping, from which
    # ngspice may recover; a matrix it can't solve ends in an error or an
    # aborted analysis, which the other patterns catch. The warning may be
    # printed into the middle of a device model's debug line (two output
    # streams interleaved), so it is recognised anywhere in the line.
    (re.compile(r"^(?!.*warning:\s*singular matrix).*singular matrix", re.IGNORECASE),
     "singular matrix"),
    (re.compile(r"timestep too small", re.IGNORECASE), "timestep too small"),
    (re.compile(r"simulation\(s\) aborted", re.IGNORECASE), "simulation aborted"),
    (re.compile(r"is not a valid .* line, ignored", re.IGNORECASE),
     "netlist line ignored"),
]


def check_log(text, source="ngspice log"):
    """Raise SimError on the first line of text that reports a failure."""
    for lineno, line in enumerate(text.splitlines(), 1):
        for rx, kind in _LOG_FAILURES:
            if rx.search(line):
                raise SimError(f"{source}:{lineno}: {kind}: {line.strip()}")


def run_ngspice(deck_path, cwd, log_path, timeout_s=3600):
    """Run `ngspice -b deck` in cwd with PDK=ihp-sg13g2; returns the log text.

    A relative deck_path is taken relative to cwd.  stdout and stderr go to
    log_path.  Raises SimError on a non-zero exit or a failure in the log."""
    cwd = Path(cwd)
    if not cwd.is_dir():
        raise BadDataError(f"{cwd}: not a directory")
    deck = Path(deck_path)
    if not (cwd / deck).is_file():
        raise BadDataError(f"{cwd / deck}: no such deck")
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=timeout_s)
    except FileNotFoundError:
        raise SimError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck}: ngspice ran longer than {timeout_s} s") from None
    text = proc.stdout.decode(errors="replace")
    Path(log_path).write_text(text)
    if proc.returncode != 0:
        raise SimError(f"{deck}: ngspice exit status {proc.returncode}, see {log_path}")
    check_log(text, str(log_path))
    return text


def copy_spiceinit(dest_dir):
    """Copy the PDK's ngspice .spiceinit into dest_dir; returns the new path."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BadDataError("PDK_ROOT is not set")
    src = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not src.is_file():
        raise BadDataError(f"{src}: no such file")
    dest = Path(dest_dir)
    if not dest.is_dir():
        raise BadDataError(f"{dest}: not a directory")
    return Path(shutil.copyfile(src, dest / ".spiceinit"))


def tian_loop_gain(b, c):
    """Loop gain from a probe at a break of the loop: a 0 V source Vi from the
    driver side x (+) to the load side y (-), and a 0 A current source Ii into x.
    Two AC runs: run 1, Vi = 1 V ac: b = v(x); run 2, Ii = 1 A ac: c = i(Vi), the
    current from x into the load side.  With T_v = b/(1 - b) (voltage return ratio)
    and T_i = (1 - c)/c (current return ratio), the loop gain is
    T = (T_v*T_i - 1)/(T_v + T_i + 2) = (b - c)/(1 - b + c),
    positive at low frequency for a negative-feedback loop.  Arguments are complex
    arrays over frequency."""
    b, c = (np.asarray(x, dtype=complex) for x in (b, c))
    if b.shape != c.shape or b.ndim != 1 or b.size < 3:
        raise BadDataError("loop probe: two equal-length vectors of at least 3 points needed")
    for x in (b, c):
        if not np.all(np.isfinite(x)):
            raise BadDataError("loop probe: non-finite value")
    den = 1 - b + c
    if np.any(den == 0):
        raise BadDataError("loop probe: zero denominator")
    return (b - c) / den


def phase_margin(freq, t):
    """Phase margin (deg) and unity-gain frequency (Hz) of a loop gain t(freq).

    The loop must be negative feedback with gain above 1 at the lowest frequency
    (phase within 45 deg of 0 there) and cross |t| = 1 once going down; the margin
    is 180 + phase(t) at the first crossing, the phase unwrapped from the lowest
    frequency and interpolated in log frequency."""
    f = _finite_array(freq, "frequency")
    t = np.asarray(t, dtype=complex)
    if t.shape != f.shape or f.size < 3:
        raise BadDataError("loop gain and frequency must have equal length >= 3")
    if not np.all(np.isfinite(t)):
        raise BadDataError("loop gain: non-finite value")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise BadDataError("frequency must be positive and increasing")
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > 45:
        raise BadDataError(f"loop gain phase {ph[0]:.1f} deg at the lowest frequency: "
                           "not a negative-feedback loop as probed")
    if mag[0] <= 1:
        raise NoEventError("loop gain below 1 at the lowest frequency")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise NoEventError("loop gain never falls below 1")
    i = below[0]
    lf = np.log10(f)
    lm = np.log10(mag)
    x = (0 - lm[i - 1]) / (lm[i] - lm[i - 1])
    fu = 10 ** (lf[i - 1] + x * (lf[i] - lf[i - 1]))
    phu = ph[i - 1] + x * (ph[i] - ph[i - 1])
    return 180.0 + phu, fu
