"""The datasheet's curves (make plots), each checked before it is drawn: its file must
exist, parse and lie on the bench's own grid, the bench must have printed its figures,
and the figure it printed must be found again on the curve, so a stale or foreign file
fails and no picture of it is written.
"""
import csv
import re
import sys
from pathlib import Path

import numpy as np

import gotref_meas as gm
import startup as su

CORNERS = ("tt", "slow", "fast")
VIEW = "drawn blocks extracted, trim logic routed"
COLORS = {"tt": "C0", "slow": "C1", "fast": "C3"}
FIGSIZE = (5.4, 3.4)     # inches; at DPI about 594 x 374 px
DPI = 110

LINE_SUPPLY = np.round(np.arange(0.90, 1.32 + 1e-9, 0.01), 10)   # line.sp: dc vdd 0.9 1.32 0.01
PSRR_FREQ = 10 ** np.linspace(1, 6, 501)                          # psrr.sp: ac dec 100 10 1meg
PSRR_1K = 200                                                     # its point at 1 kHz
PSRR_RANGE = (PSRR_FREQ > 999.99) & (PSRR_FREQ < 1.00001e6)       # psrr_min_db: 1 kHz to 1 MHz
NOISE_FREQ = 10 ** np.linspace(-1, 5, 61)                         # noise.sp: dec 10 0.1 100k
TRAMPS = ("10u", "1m")

_TEMP = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
_VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


# reading


def _text(path):
    p = Path(path)
    if not p.is_file():
        raise gm.BadDataError(f"{p}: no such file")
    return p.read_text(errors="replace")


def conditions(header_path):
    """(vdd in V, temperature in C) from a run's deck or header (.param vdd, .temp).

    A line may be repeated (signoff's deck repeats .param vdd) but not disagree."""
    text = _text(header_path)
    out = []
    for rx, what in ((_VDD, ".param vdd"), (_TEMP, ".temp")):
        try:
            vals = {float(x) for x in rx.findall(text)}
        except ValueError:
            raise gm.BadDataError(f"{header_path}: garbled {what} line") from None
        if len(vals) != 1:
            raise gm.BadDataError(f"{header_path}: {len(vals)} values of {what}, expected one")
        out.append(vals.pop())
    return tuple(out)


def figures(log_path, names):
    """The named figures that a run printed ("name = number"); raises if one is missing."""
    return gm.require(gm.read_prints(_text(log_path)), names)


def on_grid(x, grid, what, rtol=1e-6):
    """Raises unless x is the bench's own grid, point for point."""
    x = np.asarray(x, dtype=float)
    if x.size != grid.size:
        raise gm.BadDataError(f"{what}: {x.size} points, the bench's grid has {grid.size}")
    bad = np.flatnonzero(np.abs(x - grid) > rtol * np.abs(grid))
    if bad.size:
        i = int(bad[0])
        raise gm.BadDataError(f"{what}: point {i} is at {x[i]:.6g}, the grid's at {grid[i]:.6g}")
    return x


def agree(curve_value, printed, tol, what):
    """Raises unless the value read off the curve is the figure the bench printed."""
    if abs(curve_value - printed) > tol:
        raise gm.BadDataError(f"{what}: the curve gives {curve_value:.6g}, the bench printed "
                              f"{printed:.6g}: not this run's curve")


def read_line(run):
    """Supply (V) and Vref (V) of a line bench run folder; the printed line figure (%/V)."""
    run = Path(run)
    vdd, vref = gm.read_wrdata(run / "line_curve.txt", ncols=2)
    on_grid(vdd, LINE_SUPPLY, f"{run}/line_curve.txt supply")
    f = figures(run / "run.log", ["vref_0v9_mv", "vref_1v32_mv", "line_pct_per_v"])
    agree(vref[0] * 1e3, f["vref_0v9_mv"], 0.01, f"{run}: Vref at 0.9 V (mV)")
    agree(vref[-1] * 1e3, f["vref_1v32_mv"], 0.01, f"{run}: Vref at 1.32 V (mV)")
    return vdd, vref, f["line_pct_per_v"]


def read_psrr(run):
    """Frequency (Hz) and PSRR (dB, -20 log |vref/vdd|) of a psrr bench run folder;
    the printed PSRR at 1 kHz and the printed least PSRR from 1 kHz to 1 MHz."""
    run = Path(run)
    freq, db = gm.read_wrdata(run / "psrr_curve.txt", ncols=2)
    on_grid(freq, PSRR_FREQ, f"{run}/psrr_curve.txt frequency")
    f = figures(run / "run.log", ["psrr_1k_db", "psrr_min_db"])
    psrr = -db
    agree(psrr[PSRR_1K], f["psrr_1k_db"], 0.01, f"{run}: PSRR at 1 kHz (dB)")
    agree(psrr[PSRR_RANGE].min(), f["psrr_min_db"], 0.01, f"{run}: least PSRR, 1 kHz to 1 MHz (dB)")
    return freq, psrr, f["psrr_1k_db"], f["psrr_min_db"]


def read_startup(run, tramp):
    """Time (s), supply (V) and Vref (V) of the first power-up of a startup bench run
    folder (tramp "10u" or "1m"), from t = 0 to the end of its hold; its printed settling
    (us, from the supply crossing 0.9 V), final Vref (mV) and code."""
    run = Path(run)
    vdd_c, _ = conditions(run / "header.spice")
    t, vref, vdd = gm.read_wrdata_vectors(run / "startup.txt", 2)
    pts, starts, stop = su.supply(vdd_c, su.seconds(tramp))
    if abs(t[-1] - stop) > 1e-9 or t[0] != 0:
        raise gm.BadDataError(f"{run}/startup.txt: runs from {t[0]:.6g} to {t[-1]:.6g} s, "
                              f"the bench's supply from 0 to {stop:.6g} s")
    if abs(vdd.max() - vdd_c) > 1e-6:
        raise gm.BadDataError(f"{run}/startup.txt: supply peaks at {vdd.max():.6g} V, "
                              f"the corner's is {vdd_c:g} V")
    f = figures(run / "command.log", ["settle_first_us", "final_first_mv", "code"])
    t_end = su.seconds(tramp) + su.HOLD
    win = t <= t_end + 1e-12
    last = vref[win & (t >= t_end - su.FINAL_WINDOW)]
    if last.size < 3:
        raise gm.BadDataError(f"{run}/startup.txt: too few points at the end of the first hold")
    agree(float(last.mean()) * 1e3, f["final_first_mv"], 0.01, f"{run}: final Vref (mV)")
    return t[win], vdd[win], vref[win], f


def read_noise(run):
    """Frequency (Hz) and output noise density (V/rtHz) of a noise bench run folder;
    its printed figures."""
    run = Path(run)
    freq, en = gm.read_wrdata(run / "noise_curve.txt", ncols=2)
    on_grid(freq, NOISE_FREQ, f"{run}/noise_curve.txt frequency")
    f = figures(run / "run.log", ["en_1khz_nv", "vn_0p1_10hz_uv", "vn_10hz_100khz_uv",
                                  "rppd_ratio_1khz"])
    if np.any(en <= 0):
        raise gm.BadDataError(f"{run}/noise_curve.txt: a density that is not positive")
    agree(en[40] * 1e9, f["en_1khz_nv"], 1e-3 * f["en_1khz_nv"], f"{run}: density at 1 kHz (nV/rtHz)")
    return freq, en, f


def read_samples(values_csv, n=30):
    """The mismatch run's figures from signoff's values.csv (header row,where,value,unit,
    netlist): each sample's trimmed error (rows trimmed_accuracy, where "... sample K"),
    as an array over samples 1..n, where each was run, and the untrimmed Vref's mean -3 and
    +3 sigma (the two rows untrimmed_spread, in mV). A sample missing, out of range or given
    twice with two values, or a value that is not a number, fails."""
    path = Path(values_csv)
    with open(_check_file(path), newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise gm.BadDataError(f"{path}: not a signoff values.csv")
    err, where, band = {}, {}, []
    for k, r in enumerate(rows[1:], 2):
        if len(r) < 3:
            raise gm.BadDataError(f"{path}:{k}: short row")
        if r[0] not in ("trimmed_accuracy", "untrimmed_spread"):
            continue
        try:
            v = float(r[2])
        except ValueError:
            raise gm.BadDataError(f"{path}:{k}: value {r[2]!r}") from None
        if not np.isfinite(v):
            raise gm.BadDataError(f"{path}:{k}: value {r[2]!r}")
        if r[0] == "untrimmed_spread":
            band.append(v)
            continue
        m = re.fullmatch(r"tt\b.*\bsample (\d+)", r[1])
        if not m:
            raise gm.BadDataError(f"{path}:{k}: trimmed_accuracy at {r[1]!r}, not a tt sample")
        smp = int(m.group(1))
        if smp in err and err[smp] != v:
            raise gm.BadDataError(f"{path}:{k}: sample {smp} given twice ({err[smp]}, {v})")
        err[smp] = v
        where[smp] = r[1]
    missing = [x for x in range(1, n + 1) if x not in err]
    extra = sorted(x for x in err if not 1 <= x <= n)
    if missing or extra:
        raise gm.BadDataError(f"{path}: trimmed_accuracy: samples missing {missing[:5]}, "
                              f"unexpected {extra[:5]}")
    if len(band) != 2 or not band[0] < band[1]:
        raise gm.BadDataError(f"{path}: untrimmed_spread: expected a lower and a higher bound, "
                              f"got {band}")
    return {"err_pct": np.array([err[x] for x in range(1, n + 1)]),
            "where": [where[x] for x in range(1, n + 1)], "untrimmed_band": tuple(band)}


def _check_file(path):
    if not Path(path).is_file():
        raise gm.BadDataError(f"{path}: no such file")
    return path


def sample_run(spec_dir, where):
    """The trim bench's run folder of one sample, from where values.csv says it ran
    (signoff names "tt temp=27 vdd=1.0 sample 3" tt_temp_27_vdd_1.0_sample_3); the
    other runs at the same corner (other passives) are not it."""
    if not re.fullmatch(r"[\w.=-]+(?: [\w.=-]+)* sample \d+", where):
        raise gm.BadDataError(f"sample at {where!r}: not a run's place")
    run = Path(spec_dir) / "trim" / re.sub(r"[ =]", "_", where)
    if not run.is_dir():
        raise gm.BadDataError(f"{run}: no run folder for {where!r}")
    return run


def read_sample_runs(spec_dir, samples):
    """Each sample's chosen code and untrimmed Vref at code 14 (mV), from its run's
    command log. The log's err_pct must be values.csv's for that sample, and the
    untrimmed values' mean -+ 3 sigma must be values.csv's two bounds (0.01 mV), so that
    logs of another run fail."""
    err = samples["err_pct"]
    codes, untrimmed = [], []
    for s in range(1, err.size + 1):
        f = figures(sample_run(spec_dir, samples["where"][s - 1]) / "command.log",
                    ["code", "err_pct", "vref_untrimmed_mv"])
        agree(f["err_pct"], err[s - 1], 1e-6, f"sample {s}: err_pct")
        c = f["code"]
        if c != int(c) or not 0 <= c < gm.N_TRIM_CODES:
            raise gm.BadDataError(f"sample {s}: code {c}")
        codes.append(int(c))
        untrimmed.append(f["vref_untrimmed_mv"])
    u = np.array(untrimmed)
    lo, hi = samples["untrimmed_band"]
    m, d = u.mean(), 3 * u.std(ddof=1)
    agree(m - d, lo, 0.01, "untrimmed mean - 3 sigma (mV)")
    agree(m + d, hi, 0.01, "untrimmed mean + 3 sigma (mV)")
    return np.array(codes), u


# drawing


def _figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    ax.set_title(title, fontsize=7.5)
    ax.grid(True, lw=0.4)
    ax.tick_params(labelsize=7)
    return plt, fig, ax


def _save(plt, fig, out):
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out}")


def _label(c, vdd, temp):
    return f"{c} ({vdd:g} V, {temp:g} °C)"


def plot_line(curves, out):
    plt, fig, ax = _figure(f"Vref against supply, line bench, code 14, 2 pF; {VIEW}")
    for c in CORNERS:
        run = Path(curves) / "spec" / "line" / c
        vdd_c, temp = conditions(run / "run.sp")
        vdd, vref, line = read_line(run)
        ax.plot(vdd, (vref - vref[0]) * 1e3, "o-", ms=2, lw=1, color=COLORS[c],
                label=f"{_label(c, vdd_c, temp)}: {vref[0] * 1e3:.1f} mV at 0.9 V, {line:.2f} %/V")
    ax.set_xlabel("supply (V)", fontsize=7)
    ax.set_ylabel("Vref - Vref(0.9 V)  (mV)", fontsize=7)
    ax.legend(fontsize=6)
    _save(plt, fig, out)


def plot_psrr(curves, out):
    plt, fig, ax = _figure(f"PSRR, psrr bench (ac), code 14, 2 pF; {VIEW}")
    for c in CORNERS:
        run = Path(curves) / "spec" / "psrr" / c
        vdd_c, temp = conditions(run / "run.sp")
        freq, psrr, p1k, pmin = read_psrr(run)
        ax.semilogx(freq, psrr, lw=1.1, color=COLORS[c],
                    label=f"{_label(c, vdd_c, temp)}: {p1k:.1f} dB at 1 kHz, least {pmin:.1f} dB")
    ax.axhline(35, color="k", lw=0.7, ls=":", label="35 dB at 1 kHz (row psrr)")
    ax.axhline(30, color="k", lw=0.7, ls="--", label="30 dB, 1 kHz to 1 MHz (row psrr_wideband)")
    ax.axvline(1e3, color="k", lw=0.5, ls=":")
    ax.set_xlabel("frequency (Hz)", fontsize=7)
    ax.set_ylabel("PSRR (dB)", fontsize=7)
    ax.legend(fontsize=6)
    _save(plt, fig, out)


def plot_startup(curves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=FIGSIZE, dpi=DPI)
    fig.suptitle(f"First power-up, startup bench, each corner's best code, 2 pF; {VIEW}",
                 fontsize=7.5)
    for ax, tramp in zip(axes, TRAMPS):
        scale, unit = (1e6, "us") if tramp == "10u" else (1e3, "ms")
        for c in CORNERS:
            run = Path(curves) / "spec" / "startup" / f"{c}_tramp_{tramp}"
            t, vdd, vref, f = read_startup(run, tramp)
            ax.plot(t * scale, vdd, ls="--", lw=0.8, color=COLORS[c])
            ax.plot(t * scale, vref, lw=1.1, color=COLORS[c],
                    label=f"{c}: code {int(f['code'])}, {f['settle_first_us']:.1f} us")
        ax.set_title(f"{tramp[:-1]} {tramp[-1]}s supply ramp (dashed: supply)", fontsize=7)
        ax.set_xlabel(f"time ({unit})", fontsize=7)
        ax.set_ylabel("V", fontsize=7)
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.4)
        ax.legend(fontsize=5.5, title="settling from 0.9 V", title_fontsize=5.5)
    _save(plt, fig, out)


def plot_noise(curves, out):
    plt, fig, ax = _figure(f"Output noise, noise bench (.noise: an estimate), code 14, 2 pF; {VIEW}")
    for c in CORNERS:
        run = Path(curves) / "spec" / "noise" / c
        vdd_c, temp = conditions(run / "run.sp")
        freq, en, f = read_noise(run)
        ax.loglog(freq, en * 1e9, lw=1.1, color=COLORS[c],
                  label=f"{_label(c, vdd_c, temp)}: {f['vn_0p1_10hz_uv']:.0f} uV rms in 0.1-10 Hz, "
                        f"{f['vn_10hz_100khz_uv']:.0f} in 10 Hz-100 kHz")
    ax.set_xlabel("frequency (Hz)", fontsize=7)
    ax.set_ylabel("noise density at vref (nV/rtHz)", fontsize=7)
    ax.legend(fontsize=5.5)
    _save(plt, fig, out)


def plot_mismatch(mismatch, out):
    spec = Path(mismatch) / "spec"
    s = read_samples(spec / "values.csv")
    codes, untrimmed = read_sample_runs(spec, s)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=FIGSIZE, dpi=DPI, sharex=True)
    n = np.arange(1, codes.size + 1)
    fig.suptitle(f"Trim over {codes.size} mismatch samples, trim bench, tt (1.0 V, 27 °C); {VIEW}",
                 fontsize=7.5)
    a1.bar(n, s["err_pct"], color="C0", width=0.7)
    a1.axhline(0.75, color="k", lw=0.7, ls=":", label="0.75 % (row trimmed_accuracy)")
    a1.set_ylabel("error at best code (%)", fontsize=7)
    a1.set_ylim(0, 0.8)
    a1.legend(fontsize=6, loc="upper right")
    a2.plot(n, codes, "o", ms=3, color="C2")
    a2.axhline(14, color="k", lw=0.5, ls=":")
    a2.set_ylim(-1, 32)
    a2.set_ylabel("code chosen", fontsize=7)
    lo, hi = s["untrimmed_band"]
    a2.set_xlabel(f"sample (untrimmed Vref at code 14: {untrimmed.min():.1f} to "
                  f"{untrimmed.max():.1f} mV; mean -/+ 3 sigma {lo:.1f} to {hi:.1f} mV)",
                  fontsize=7)
    for a in (a1, a2):
        a.grid(True, lw=0.4)
        a.tick_params(labelsize=7)
    _save(plt, fig, out)


def main(curves, mismatch, outdir):
    outdir = Path(outdir)
    if not outdir.is_dir():
        raise gm.BadDataError(f"{outdir}: not a directory")
    plot_line(curves, outdir / "line.png")
    plot_psrr(curves, outdir / "psrr.png")
    plot_startup(curves, outdir / "startup.png")
    plot_noise(curves, outdir / "noise.png")
    plot_mismatch(mismatch, outdir / "trim_mismatch.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py CURVES MISMATCH OUTDIR")
    try:
        main(*sys.argv[1:])
    except (gm.MeasureError, OSError) as e:
        sys.exit(f"plots: {e}")
