"""Plots for the datasheet from the CSV files that the benches write."""

import csv
from pathlib import Path


class ReportError(ValueError):
    pass


def save(figure, out):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    plt.close(figure)
    return out


CURVE_FIELDS = ("corner", "first", "second", "value", "write", "strike", "bitlines", "share",
                "bound", "total_fc", "first_fc", "second_fc")


def read_curve(path):
    """Rows of a double_node_curve.csv, checked."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"curve file not found: {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in CURVE_FIELDS if name not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}: not a double-node curve (no {', '.join(missing)})")
        rows = list(reader)
    if not rows:
        raise ReportError(f"{path}: no points")
    for number, row in enumerate(rows, 2):
        if row["bound"] not in ("bisected", "above", "zero"):
            raise ReportError(f"{path}:{number}: unknown bound {row['bound']!r}")
        try:
            for name in ("total_fc", "first_fc", "second_fc"):
                row[name] = float(row[name])
        except ValueError:
            raise ReportError(f"{path}:{number}: {name} is not a number: {row[name]!r}") from None
    pairs = {(row["first"], row["second"]) for row in rows}
    if len(pairs) != 1:
        raise ReportError(f"{path}: more than one node pair")
    return rows


def double_node(path, out):
    """The critical curve of the worst pair: charge on one node against the other."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_curve(path)
    first, second = rows[0]["first"], rows[0]["second"]
    found = sorted((row for row in rows if row["bound"] != "above"), key=lambda row: row["first_fc"])
    above = [row for row in rows if row["bound"] == "above"]

    figure, axes = plt.subplots(figsize=(5.5, 4.5))
    if found:
        axes.plot([row["first_fc"] for row in found], [row["second_fc"] for row in found],
                  "o-", color="tab:red", label="least upsetting split (bisected)")
        least = min(found, key=lambda row: row["total_fc"])
        reach = max(max(row["first_fc"], row["second_fc"]) for row in found) * 1.6
        axes.plot([0, least["total_fc"]], [least["total_fc"], 0], "--", color="grey",
                  label=f"least total on this curve, {least['total_fc']:.2f} fC")
        axes.set_xlim(0, reach)
        axes.set_ylim(0, reach)
    for row in above:
        axes.annotate(f"{row['share']}: no upset up to {row['total_fc']:g} fC",
                      xy=(0.98, 0.95 - 0.07 * above.index(row)), xycoords="axes fraction",
                      ha="right", fontsize=8)
    condition = (f"q={rows[0]['value']}, {rows[0]['write']} write, {rows[0]['strike']} strike, "
                 f"bit lines {rows[0]['bitlines']}")
    axes.set_title(f"ratf2 double-node strike, RL low, {rows[0]['corner']}\n{condition}",
                   fontsize=9)
    axes.set_xlabel(f"charge on {first} (fC)")
    axes.set_ylabel(f"charge on {second} (fC)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    return save(figure, out)


def read_waveform(path):
    """Title and columns of a read_hardest.csv, checked."""
    from lowrad.benches.read import WAVEFORM_FIELDS

    path = Path(path)
    if not path.is_file():
        raise ReportError(f"waveform file not found: {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if len(lines) < 3 or not lines[0] or not lines[0][0].startswith("# "):
        raise ReportError(f"{path}: not a read waveform (no title line and points)")
    if tuple(lines[1]) != WAVEFORM_FIELDS:
        raise ReportError(f"{path}: columns are {', '.join(lines[1])}, not "
                          f"{', '.join(WAVEFORM_FIELDS)}")
    columns = {name: [] for name in WAVEFORM_FIELDS}
    for number, row in enumerate(lines[2:], 3):
        if len(row) != len(WAVEFORM_FIELDS):
            raise ReportError(f"{path}:{number}: {len(row)} values, not {len(WAVEFORM_FIELDS)}")
        try:
            for name, value in zip(WAVEFORM_FIELDS, row):
                columns[name].append(float(value))
        except ValueError:
            raise ReportError(f"{path}:{number}: {name} is not a number: {value!r}") from None
    return lines[0][0][2:], columns


def read(path, out):
    """The hardest read: WL, RL and the bit lines above, the data nodes below."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    title, columns = read_waveform(path)
    time = columns["time_ns"]
    figure, (lines, nodes) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for name, colour in (("wl", "tab:blue"), ("rl", "tab:grey"), ("bl", "tab:green"),
                         ("blb", "tab:olive")):
        lines.plot(time, columns[name], color=colour, label=name)
    for name, colour in (("q", "tab:red"), ("qb", "tab:purple")):
        nodes.plot(time, columns[name], color=colour, label=name)
    lines.set_ylabel("V")
    nodes.set_ylabel("V")
    nodes.set_xlabel("time (ns)")
    lines.set_title(f"read with the highest low-node bump\n{title}", fontsize=9)
    for axes in (lines, nodes):
        axes.grid(True, alpha=0.3)
        axes.legend(loc="center right", fontsize=8)
    return save(figure, out)
