# Kit error histograms
import csv
import json
from pathlib import Path

import numpy as np

from . import kit
from .config import FLAVOURS, ROOT
from .errors import CornerwatchError

SIGNOFF = ROOT / "build" / "signoff" / "cornerwatch"
EDGES = (0, 1, 2, 3, 5, 7.5, 10, 15, 20, 25, 35, 50)
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
BAR = 50


def log(message):
    print(f"[histogram] {message}", flush=True)


def read_entries(path):
    """Relative error in percent of each table entry against the kit, by (cell, table)."""
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: sign-off reference table not found; run signoff first")
    entries = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"cell", "table", "own_ps", "kit_ps"} - set(reader.fieldnames or ())
        if missing:
            raise CornerwatchError(f"{path}: columns {', '.join(sorted(missing))} missing")
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise CornerwatchError(f"{path}:{number}: own_ps or kit_ps is not a number") from None
            if kit == 0:
                raise CornerwatchError(f"{path}:{number}: kit value is zero, so its error has no scale")
            entries.append((row["cell"], row["table"], 100.0 * abs(own - kit) / abs(kit)))
    if not entries:
        raise CornerwatchError(f"{path}: no table entries")
    return entries


def counts(errors, edges=EDGES):
    """Entries per bin [edge, next edge); the last bin takes everything past the last edge."""
    bins = [0] * len(edges)
    for error in errors:
        index = sum(1 for edge in edges[1:] if error >= edge)
        bins[index] += 1
    return bins


def labels(edges=EDGES):
    return [f"{low:g} to {high:g} %" for low, high in zip(edges, edges[1:])] + [f"{edges[-1]:g} % and more"]


def flavour_medians(entries):
    """Median error in percent of each flavour's entries, flavours in the order R, L, SL."""
    groups = {}
    for cell, _, error in entries:
        groups.setdefault(kit.flavour_of(cell), []).append(error)
    return {flavour: (len(groups[flavour]), float(np.median(groups[flavour])))
            for flavour in FLAVOURS if flavour in groups}


def kind_groups(entries):
    """Errors by (flavour, table kind), flavours in the order R, L, SL and kinds in Liberty's order."""
    groups = {}
    for cell, table, error in entries:
        if table not in KINDS:
            raise CornerwatchError(f"cell {cell}: table kind {table!r} is none of {', '.join(KINDS)}")
        groups.setdefault((kit.flavour_of(cell), table), []).append(error)
    return {(flavour, kind): groups[(flavour, kind)]
            for flavour in FLAVOURS for kind in KINDS if (flavour, kind) in groups}


def cell_medians(entries):
    """Median error of each cell and table kind, cells in the order first seen."""
    groups = {}
    for cell, table, error in entries:
        groups.setdefault(cell, {}).setdefault(table, []).append(error)
    return {cell: {kind: float(np.median(errors)) for kind, errors in tables.items()} for cell, tables in groups.items()}


def bar_lines(errors):
    lines = ["| error | entries | |", "|---|---|---|"]
    bins = counts(errors)
    peak = max(bins) or 1
    for label, count in zip(labels(), bins):
        lines.append(f"| {label} | {count} | {'#' * round(BAR * count / peak)} |")
    return lines


def render(corner, entries, median, run):
    groups = kind_groups(entries)
    lines = [f"# Error against the kit's tables at {corner}", "",
             f"Made by `cornerwatch histogram` from the sign-off report of {run}. Each entry is one delay or slew "
             f"table value at the kit's own grid point, as the sign-off interpolated it from the written library. "
             f"The sign-off's median over all {len(entries)} entries is {median:.2f} %. "
             f"The picture is kit_error_{corner}.png.", "",
             "| flavour | entries | median | " + " | ".join(KINDS) + " |",
             "|---|---|---|" + "---|" * len(KINDS)]
    for flavour, (count, value) in flavour_medians(entries).items():
        cells = [f"{float(np.median(groups[(flavour, kind)])):.2f} %" if (flavour, kind) in groups else "-"
                 for kind in KINDS]
        lines.append(f"| {flavour} | {count} | {value:.2f} % | " + " | ".join(cells) + " |")
    lines += ["", "## Median of each cell", "", "| cell | " + " | ".join(KINDS) + " |", "|---|" + "---|" * len(KINDS)]
    for cell, medians in cell_medians(entries).items():
        lines.append(f"| {cell} | " + " | ".join(f"{medians[kind]:.2f} %" if kind in medians else "-"
                                                 for kind in KINDS) + " |")
    lines += ["", "## all", ""] + bar_lines([error for _, _, error in entries]) + [""]
    for (flavour, kind), errors in groups.items():
        lines += [f"## {flavour} {kind}", "", f"{len(errors)} entries, median {float(np.median(errors)):.2f} %.", ""]
        lines += bar_lines(errors) + [""]
    return "\n".join(lines)


def draw(corner, entries, path, run):
    """A PNG with one panel per flavour and table kind, in the bins of the markdown."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    groups = kind_groups(entries)
    flavours = [flavour for flavour in FLAVOURS if any(key[0] == flavour for key in groups)]
    figure, axes = plt.subplots(len(flavours), len(KINDS), figsize=(3.2 * len(KINDS), 2.4 * len(flavours) + 0.6),
                                squeeze=False, sharex=True)
    positions = np.arange(len(EDGES))
    for row, flavour in enumerate(flavours):
        for column, kind in enumerate(KINDS):
            axis = axes[row][column]
            errors = groups.get((flavour, kind))
            if errors is None:
                axis.set_axis_off()
                continue
            axis.bar(positions, counts(errors), width=0.85, color="tab:blue")
            axis.set_title(f"{flavour} {kind}: median {float(np.median(errors)):.2f} %", fontsize=9)
            axis.set_xticks(positions, [f"{edge:g}" for edge in EDGES], fontsize=7)
            if column == 0:
                axis.set_ylabel("entries")
            if row == len(flavours) - 1:
                axis.set_xlabel("error, lower bin edge (%)")
    figure.suptitle(f"Error against the kit's tables at {corner} ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def summary(medians, run):
    """Median per flavour (rows) and corner (columns), from each corner's entries."""
    corners = list(medians)
    lines = ["# Kit error medians by flavour and corner", "",
             f"Made by `cornerwatch histogram` from the sign-off report of {run}: the median of the relative "
             f"error of every delay and slew table entry against the kit's table of the same corner.", "",
             "| flavour | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for flavour in FLAVOURS + ("all",):
        if not any(flavour in medians[corner] for corner in corners):
            continue
        cells = [f"{medians[corner][flavour][1]:.2f} % ({medians[corner][flavour][0]})" if flavour in medians[corner]
                 else "-" for corner in corners]
        lines.append(f"| {flavour} | " + " | ".join(cells) + " |")
    lines += ["", "Each cell gives the median and, in brackets, the number of entries.", ""]
    return "\n".join(lines)


def write_histograms(signoff=SIGNOFF, out=ROOT / "build" / "reports", run="the last make check"):
    report_path = Path(signoff) / "report.json"
    if not report_path.is_file():
        raise CornerwatchError(f"{report_path}: sign-off report not found; run signoff first")
    try:
        figures = json.loads(report_path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CornerwatchError(f"{report_path}: no figures section ({error})") from None
    tables = sorted(Path(signoff, "models").glob("reference.*.csv"))
    if not tables:
        raise CornerwatchError(f"{signoff}/models: no reference table; the sign-off compared no corner")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    medians = {}
    for table in tables:
        corner = table.name[len("reference."):-len(".csv")]
        key = f"kit_median_error_{corner}_plain_pct"
        if key not in figures:
            raise CornerwatchError(f"{report_path}: figure {key} missing")
        entries = read_entries(table)
        path = out / f"kit_error_{corner}.md"
        path.write_text(render(corner, entries, float(figures[key]), run))
        draw(corner, entries, out / f"kit_error_{corner}.png", run)
        medians[corner] = dict(flavour_medians(entries), all=(len(entries), float(figures[key])))
        log(f"wrote {path} and its picture")
    path = out / "kit_error_summary.md"
    path.write_text(summary(medians, run))
    log(f"wrote {path}")
    return 0
