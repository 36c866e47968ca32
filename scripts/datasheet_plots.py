#----------------------------------------------------------------------
# datasheet_plots.py  Datasheet plots from sign-off run output
#----------------------------------------------------------------------
# Usage: python datasheet_plots.py SIGNOFF_DIR DRIFT_DIR OUT_DIR
# Any missing or unreadable input stops it with exit status 1.

import csv
import glob
import math
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONFIG = "signoff/jamsa.toml"
COLORS = {"tt": "#1f5fa8", "slow": "#2a8a3e", "fast": "#c0392b"}
SIZE = (6.4, 3.6)
DPI = 90


class InputError(Exception):
    pass


# ---- inputs ------------------------------------------------------------
def read_figures(path):
    """'name = number' lines of a log, the last of each name"""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    figures = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
            if m:
                try:
                    figures[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return figures


def figure(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise InputError(f"{path}: no figure {name}")
    return figures[name]


def read_columns(path, count, least=2):
    """whitespace table of count numeric columns"""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    rows = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != count:
                raise InputError(f"{path}:{number}: {len(fields)} columns, expected {count}")
            try:
                values = [float(x) for x in fields]
            except ValueError:
                raise InputError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(v) for v in values):
                raise InputError(f"{path}:{number}: not finite: {line.strip()}")
            rows.append(values)
    if len(rows) < least:
        raise InputError(f"{path}: {len(rows)} rows")
    return [list(col) for col in zip(*rows)]


def config():
    """corners and rows of the stage's configuration and its limits"""
    with open(CONFIG, "rb") as f:
        cfg = tomllib.load(f)
    with open(cfg["include"], "rb") as f:
        limits = tomllib.load(f)
    rows = {r["name"]: r for r in limits.get("spec", []) + cfg.get("spec", [])}
    corners = [c["name"] for c in limits["corner"]]
    return corners, rows


def run_dir(base, bench, corner):
    found = [d for d in glob.glob(os.path.join(base, "spec", bench, corner + "*"))
             if os.path.basename(d) == corner or os.path.basename(d).startswith(corner + "_temp_")]
    if len(found) != 1:
        raise InputError(f"{base}: no single run of {bench} at {corner}")
    return found[0]


def finish(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


# ---- settling ----------------------------------------------------------
def settle(base, corners, rows, out):
    limit = rows["settling"]["max"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=False)
    for corner in corners:
        d = run_dir(base, "settle", corner)
        t, vod, dist = read_columns(os.path.join(d, "settle_wave.txt"), 3, 100)
        log = os.path.join(d, "run.log")
        err = figure(read_figures(log), "err_mv", log)
        us = [x * 1e6 for x in t]
        top.plot(us, vod, color=COLORS.get(corner), lw=1, label=f"{corner}")
        bottom.semilogy(us, [max(abs(e), 1e-4) for e in dist],
                        color=COLORS.get(corner), lw=0.8,
                        label=f"{corner}: largest read {err:.3g} mV")
    top.set_ylabel("vout diff, V")
    top.set_xlim(us[0], us[0] + 3)
    top.legend(loc="lower right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.axhline(limit, color="k", ls="--", lw=1)
    bottom.text(us[0], limit * 1.3, f"limit {limit} mV", fontsize=8)
    bottom.set_ylim(1e-3, 1e2)
    bottom.set_xlabel("time, us")
    bottom.set_ylabel("|vout - final|, mV")
    bottom.legend(loc="lower right", fontsize=7, framealpha=0.9)
    bottom.grid(alpha=0.3, which="both")
    finish(fig, os.path.join(out, "settle.png"))


# ---- OTA Bode plot -----------------------------------------------------
def qfg_corner(freq, gain, a0, plateau):
    """frequency where the gain passes midway (in dB) from a0 to the plateau"""
    mid = (a0 + plateau) / 2
    for i in range(1, len(freq)):
        if freq[i] > 1e5:
            break
        g0, g1 = gain[i - 1] - mid, gain[i] - mid
        if g0 == 0:
            return freq[i - 1]
        if g0 * g1 < 0:
            k = g0 / (g0 - g1)
            return 10 ** (math.log10(freq[i - 1]) + k * (math.log10(freq[i]) - math.log10(freq[i - 1])))
    raise InputError("ota_ac: the gain never passes midway between a0 and the plateau")


def bode(base, corners, rows, out):
    limit = rows["ota_gain"]["min"]
    fig, (mag, ph) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for corner in corners:
        d = run_dir(base, "ota_ac", corner)
        f, adb, aph = read_columns(os.path.join(d, "ota_ac_bode.txt"), 3, 20)
        log = os.path.join(d, "run.log")
        figs = read_figures(log)
        a0 = figure(figs, "a0_db", log)
        plateau = figure(figs, "a_plateau_db", log)
        ugf = figure(figs, "ota_ugf_mhz", log)
        fc = qfg_corner(f, adb, a0, plateau)
        c = COLORS.get(corner)
        mag.semilogx(f, adb, color=c, lw=1,
                     label=f"{corner}: a0 {a0:.1f} dB, QFG corner {fc:.3g} Hz, UGF {ugf:.3g} MHz")
        mag.plot([fc], [(a0 + plateau) / 2], "o", color=c, ms=5)
        ph.semilogx(f, aph, color=c, lw=1)
    mag.axhline(limit, color="k", ls="--", lw=1)
    mag.text(2e-3, limit - 8, f"limit {limit} dB", fontsize=8)
    mag.set_ylabel("gain, dB")
    mag.set_ylim(-20, 80)
    mag.legend(loc="lower left", fontsize=7)
    mag.grid(alpha=0.3, which="both")
    ph.set_ylabel("phase, deg")
    ph.set_xlabel("frequency, Hz")
    ph.grid(alpha=0.3, which="both")
    finish(fig, os.path.join(out, "ota_bode.png"))


# ---- noise terms -------------------------------------------------------
def noise(base, corners, rows, out):
    limit = rows["noise"]["max"]
    terms = [("island_uv", "island"), ("hold_uv", "hold"), ("sar_uv", "SAR kT/C"),
             ("vin_uvrms", "total")]
    fig, ax = plt.subplots(figsize=SIZE)
    width = 0.8 / len(corners)
    for k, corner in enumerate(corners):
        d = run_dir(base, "noise", corner)
        log = os.path.join(d, "post.log")
        figs = read_figures(log)
        values = [figure(figs, name, log) for name, _ in terms]
        xs = [i + (k - (len(corners) - 1) / 2) * width for i in range(len(terms))]
        ax.bar(xs, values, width, color=COLORS.get(corner), label=f"{corner}, 85 C")
        for x, v in zip(xs, values):
            ax.text(x, v + 3, f"{v:.1f}", ha="center", fontsize=5.5)
    ax.axhline(limit, color="k", ls="--", lw=1)
    ax.text(1.5, limit + 4, f"limit {limit} uVrms (total)", ha="center", fontsize=8)
    ax.set_xticks(range(len(terms)), [label for _, label in terms])
    ax.set_ylabel("input-referred, uVrms")
    ax.set_ylim(0, limit * 1.4)
    ax.legend(loc="upper center", ncol=len(corners), fontsize=8)
    ax.grid(alpha=0.3, axis="y")
    finish(fig, os.path.join(out, "noise.png"))


# ---- supply rejection over the seeds -----------------------------------
def psr(base, corners, rows, out):
    path = os.path.join(base, "spec", "values.csv")
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    seeds = {}
    with open(path, newline="") as f:
        reader = csv.reader(f)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: header")
        for fields in reader:
            if len(fields) != 5:
                raise InputError(f"{path}: {fields}")
            if fields[0] != "psr":
                continue
            m = re.match(r"^(\S+) sample (\d+)$", fields[1])
            if not m:
                raise InputError(f"{path}: psr at '{fields[1]}'")
            try:
                seeds[int(m.group(2))] = float(fields[2])
            except ValueError:
                raise InputError(f"{path}: psr value '{fields[2]}'")
    want = rows["psr"].get("samples")
    if not seeds or (want and len(seeds) != want):
        raise InputError(f"{path}: {len(seeds)} psr samples, the row asks for {want}")
    order = sorted(seeds)
    fig, ax = plt.subplots(figsize=(SIZE[0], 3.0))
    ax.plot(order, [seeds[s] for s in order], "o", color=COLORS["tt"], label="psr, tt")
    ax.axhline(rows["psr"]["min"], color="k", ls="--", lw=1)
    ax.text(order[0], rows["psr"]["min"] + 0.5, f"limit {rows['psr']['min']} dB", fontsize=8)
    if "psr_stretch" in rows:
        ax.axhline(rows["psr_stretch"]["min"], color="grey", ls=":", lw=1)
        ax.text(order[0], rows["psr_stretch"]["min"] + 0.5,
                f"stretch {rows['psr_stretch']['min']} dB", fontsize=8, color="grey")
    worst = min(order, key=lambda s: seeds[s])
    ax.annotate(f"worst {seeds[worst]:.2f} dB", (worst, seeds[worst]),
                xytext=(5, -12), textcoords="offset points", fontsize=8)
    ax.set_xticks(order)
    ax.set_xlabel("mismatch seed")
    ax.set_ylabel("supply rejection, dB")
    ax.set_ylim(rows["psr"]["min"] - 5, max(max(seeds.values()), 50) + 5)
    ax.grid(alpha=0.3)
    finish(fig, os.path.join(out, "psr.png"))


# ---- QFG drift map -----------------------------------------------------
def drift(base, out, corners):
    runs = sorted(glob.glob(os.path.join(base, "*-*-*")))
    runs = [r for r in runs if os.path.isdir(r)]
    if not runs:
        raise InputError(f"{base}: no runs")
    mappath = os.path.join(base, "map.txt")
    if not os.path.isfile(mappath):
        raise InputError(f"{mappath}: missing")
    fixed = {}
    with open(mappath) as f:
        lines = [l.split() for l in f if l.strip()]
    if not lines or lines[0][:3] != ["corner", "pat", "side"]:
        raise InputError(f"{mappath}: header")
    for fields in lines[1:]:
        if len(fields) != 10:
            raise InputError(f"{mappath}: {' '.join(fields)}")
        try:
            fixed[(fields[0], fields[1], fields[2])] = float(fields[3])
        except ValueError:
            raise InputError(f"{mappath}: {' '.join(fields)}")
    points = {}
    for run in runs:
        m = re.match(r"^(.*)-(alt|one)-(.*)$", os.path.basename(run))
        if not m:
            raise InputError(f"{run}: folder name")
        logs = glob.glob(os.path.join(run, "spec", "*", "*", "run.log"))
        if len(logs) != 1:
            raise InputError(f"{run}: no single run.log")
        figs = read_figures(logs[0])
        for side in "pn":
            x = 1e3 * (figure(figs, f"q{side}_read_v", logs[0]) - figure(figs, f"q{side}_preset_v", logs[0]))
            y = figure(figs, f"qfg_qper_{side}_ac", logs[0])
            points.setdefault((m.group(1), m.group(2), side), []).append((x, y))
    present = [c for c in corners if any(k[0] == c for k in points)]
    fig, axes = plt.subplots(1, len(present), figsize=(SIZE[0] + 1, 3.2), sharey=True, squeeze=False)
    styles = {("alt", "p"): ("-", "o"), ("alt", "n"): ("-", "s"),
              ("one", "p"): (":", "o"), ("one", "n"): (":", "s")}
    for ax, corner in zip(axes[0], present):
        for (c, pattern, side), pts in sorted(points.items()):
            if c != corner:
                continue
            pts.sort()
            ls, marker = styles[(pattern, side)]
            ax.plot([p[0] for p in pts], [p[1] for p in pts], ls=ls, marker=marker, ms=3, lw=1,
                    label=f"{pattern} {side}")
            if (c, pattern, side) in fixed:
                ax.plot([fixed[(c, pattern, side)]], [0], "kx", ms=6)
        ax.axhline(0, color="k", lw=0.5)
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("q - preset, mV")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("net charge per period, aC")
    axes[0][-1].legend(fontsize=7, loc="best")
    finish(fig, os.path.join(out, "qfg_drift.png"))


def main(argv):
    if len(argv) != 4:
        print("usage: python datasheet_plots.py SIGNOFF_DIR DRIFT_DIR OUT_DIR", file=sys.stderr)
        return 2
    signoff, driftdir, out = argv[1:]
    base = os.path.join(signoff, os.path.splitext(os.path.basename(CONFIG))[0])
    try:
        corners, rows = config()
        settle(base, corners, rows, out)
        bode(base, corners, rows, out)
        noise(base, corners, rows, out)
        psr(base, corners, rows, out)
        drift(driftdir, out, corners)
    except (InputError, OSError, KeyError) as e:
        print(f"datasheet_plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
