"""Retention of RATF2 with one switch narrowed or lengthened step by step, on extracted netlists."""

import argparse
import csv
import datetime
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

from lowrad import kits, netlist

ROOT = netlist.ROOT
CELL = "ratf2"
SWITCHES = ("sna", "snb", "spa", "spb")
# Widths tried below a switch's committed size, down to the kit minimum
WIDTHS_UM = {
    "sky130": (0.84, 0.64, 0.42),
    "sg13g2": (0.25, 0.2, 0.15),
}
# Lengths tried above a switch's committed size. In both kits the top is set
# by the tile, not the model. From 13.5 um the SKY130 spb tile breaks LU.3,
# its xpb p-diffusion lying 15 um or more from the n-tap. The SG13G2 tile
# keeps LU.a and LU.b (20 um) up to 19 um, but at 19 um the far corner of the
# xnb diffusion is only 84 nm inside LU.b, so the ladder stops at 18 um.
LENGTHS_UM = {
    "sky130": (0.5, 1.0, 2.0, 3.0, 4.0, 8.0, 13.0),
    "sg13g2": (0.5, 1.0, 2.0, 3.0, 4.0, 8.0, 13.0, 18.0),
}
TEMP = 100.0
COLUMNS = ("switch", "w_um", "l_um", "corner", "temp", "upsets", "drift_max_mv",
           "extracted_w_um", "extracted_l_um", "commit", "date")
# Model file of the transistors in every corner section of the kit's library
MODELS = {
    "sky130": "sky130A/libs.tech/combined/continuous/models_fet.spice",
    "sg13g2": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
}
RECORD = ROOT / "tests" / "cases" / "shrunk_switch"

BUILD_TIMEOUT = 900
BENCH_TIMEOUT = 4 * 3600


class ShrinkError(RuntimeError):
    pass


def say(message):
    print(f"shrink: {message}", file=sys.stderr, flush=True)


# Sweep points

def ladder(table, kit, what):
    try:
        return table[kit.name]
    except KeyError:
        raise ShrinkError(f"no {what} ladder for kit {kit.name}") from None


def widths(committed, kit):
    steps = [committed] + [width for width in ladder(WIDTHS_UM, kit, "width")
                           if width < committed - 1e-9]
    if steps[-1] > kit.min_width_um + 1e-9:
        steps.append(kit.min_width_um)
    return steps


def lengths(committed, kit):
    steps = ladder(LENGTHS_UM, kit, "length")
    if committed < kit.min_length_um - 1e-9:
        raise ShrinkError(f"committed length {committed:g} um is below the {kit.min_length_um:g} um "
                          f"minimum of {kit.name}")
    if committed > steps[-1] + 1e-9:
        raise ShrinkError(f"committed length {committed:g} um lies past the top of the length "
                          f"ladder ({steps[-1]:g} um)")
    return [committed] + [length for length in steps if length > committed + 1e-9]


def sweep_points(sizing_path, kit, switches, dimension="w"):
    """(device, width, length) of every point, one switch at a time."""
    if dimension not in ("w", "l"):
        raise ShrinkError(f"no sweep along {dimension!r} (only w and l)")
    cell = netlist.read_cell(ROOT / "cells" / f"{CELL}.spice")
    sizes = netlist.read_sizing(sizing_path, cell)
    if netlist.read_overrides(sizing_path, cell):
        raise ShrinkError(f"{sizing_path} already sizes devices alone; the sweep starts from role sizes")
    points = []
    for name in switches:
        device = cell.device(name)
        width, length = sizes[device.width], sizes[device.length]
        if dimension == "w":
            points += [(device, step, length) for step in widths(width, kit)]
        else:
            points += [(device, width, step) for step in lengths(length, kit)]
    return points


# Model bins

def joined(lines, index):
    """A SPICE line with its + continuation lines."""
    text = lines[index]
    for following in lines[index + 1:]:
        if not following.lstrip().startswith("+"):
            break
        text += " " + following.lstrip()[1:]
    return text


def model_bins(path, model):
    """(lmin, lmax, wmin, wmax) in um of every bin behind a kit transistor."""
    path = Path(path)
    if not path.is_file():
        raise ShrinkError(f"model file not found: {path}")
    lines = path.read_text(errors="replace").lower().splitlines()

    # The kit device is a subcircuit around one binned BSIM model
    base = None
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", model.lower()]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].startswith("m") and len(words) >= 6:
            base = words[5]
            break
    if base is None:
        raise ShrinkError(f"{path}: no subcircuit {model} with a transistor in it")

    bins = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0] != ".model" or not words[1].startswith(base + "."):
            continue
        text = joined(lines, index)
        limits = []
        for key in ("lmin", "lmax", "wmin", "wmax"):
            match = re.search(rf"\b{key}\s*=\s*(\S+)", text)
            try:
                value = float(match.group(1)) * 1e6
            except (AttributeError, ValueError):
                value = math.nan
            if not math.isfinite(value) or value < 0:
                raise ShrinkError(f"{path}: model {words[1]} has no usable {key}")
            limits.append(value)
        if limits[0] >= limits[1] or limits[2] >= limits[3]:
            raise ShrinkError(f"{path}: model {words[1]} has an empty bin")
        bins.append(tuple(limits))
    if not bins:
        raise ShrinkError(f"{path}: no bins of {base} behind {model}")
    return bins


def check_covered(bins, width, length, what):
    # Bins are half-open (lmin <= l < lmax) as the binning rule states. Some
    # ngspice versions also take l = lmax, so this is the stricter reading.
    for lmin, lmax, wmin, wmax in bins:
        if lmin - 1e-9 <= length < lmax - 1e-9 and wmin - 1e-9 <= width < wmax - 1e-9:
            return
    raise ShrinkError(f"{what}: no model bin holds w = {width:g} um, l = {length:g} um")


def least_width(path, model):
    """wmin in um of a kit transistor that wraps an unbinned PSP model."""
    path = Path(path)
    if not path.is_file():
        raise ShrinkError(f"model file not found: {path}")
    lines = path.read_text(errors="replace").lower().splitlines()
    for index, line in enumerate(lines):
        if line.split()[:2] != [".subckt", model.lower()]:
            continue
        text = joined(lines, index)
        match = re.search(r"\bwmin\s*=\s*(\S+)", text)
        try:
            value = float(match.group(1)) * 1e6
        except (AttributeError, ValueError):
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise ShrinkError(f"{path}: subcircuit {model} has no usable wmin")
        return value
    raise ShrinkError(f"{path}: no subcircuit {model}")


def check_least(least_um, kit, width, length, what):
    if width < least_um - 1e-9:
        raise ShrinkError(f"{what}: w = {width:g} um lies below the model's wmin of {least_um:g} um")
    if length < kit.min_length_um - 1e-9:
        raise ShrinkError(f"{what}: l = {length:g} um lies below the {kit.min_length_um:g} um "
                          f"minimum of {kit.name}")


def check_models(kit, points):
    if kit.name not in MODELS:
        raise ShrinkError(f"no model check for kit {kit.name}")
    path = kit.root() / MODELS[kit.name]
    limits = {}
    for device, width, length in points:
        model = kit.devices[device.model]
        what = f"{device.name} ({model})"

        # SKY130 bins its BSIM4 models by size. The SG13G2 PSP models are
        # not binned and scale with any length, so only the least width the
        # kit's subcircuit declares bounds them.
        if kit.name == "sky130":
            if model not in limits:
                limits[model] = model_bins(path, model)
            check_covered(limits[model], width, length, what)
        else:
            if model not in limits:
                limits[model] = least_width(path, model)
            check_least(limits[model], kit, width, length, what)


# Scratch copy, views and extraction

def run(command, cwd, timeout, what, env=None):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise ShrinkError(f"{what} took longer than {timeout} s") from None
    except OSError as error:
        raise ShrinkError(f"{what} could not start: {error}") from None
    return result


def tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])


def scratch_copy(folder):
    folder.mkdir(parents=True, exist_ok=True)
    result = run(["rsync", "-a", "--delete", "--exclude", "/build/", "--exclude", "/.venv/",
                  f"{ROOT}/", f"{folder}/"], ROOT, 600, "rsync")
    if result.returncode != 0:
        raise ShrinkError(f"rsync into {folder} failed:\n{tail(result.stderr)}")

    # The copy shares the project's environment, so make never installs one
    venv = folder / ".venv"
    if not venv.exists():
        venv.symlink_to(ROOT / ".venv")


def write_override(folder, kit, device, key, value):
    path = folder / "sizing" / kit.name / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["devices"] = {device.name: {key: value}}
    path.write_text(json.dumps(data, indent=2) + "\n")


def extract(folder, kit):
    environment = dict(os.environ, PATH=f"{folder / '.venv' / 'bin'}{os.pathsep}{os.environ['PATH']}")
    views = run(["make", "render", "views", f"KIT={kit.name}"], folder, BUILD_TIMEOUT,
                "make views", environment)
    if views.returncode != 0:
        raise ShrinkError(f"make views failed in {folder}:\n{tail(views.stdout + views.stderr)}")

    # LVS and DRC come along because a point only counts on a legal layout that matches its netlist
    signoff = run(["signoff", "run", f"signoff/bitcell_{kit.name}.toml", "--only", "drc,lvs,pex"],
                  folder, BUILD_TIMEOUT, "signoff", environment)
    verdict = signoff.stdout.strip().splitlines()[-1:] or [""]
    if signoff.returncode != 0 or not verdict[0].startswith("SIGNOFF PARTIAL") \
            or re.search(r"^FAIL\b", signoff.stdout, re.MULTILINE):
        raise ShrinkError(f"signoff drc, lvs and pex failed in {folder}:\n"
                          f"{tail(signoff.stdout + signoff.stderr)}")
    extracted = folder / "build" / "signoff" / f"bitcell_{kit.name}" / "netlists" / f"{CELL}.spice"
    if not extracted.is_file():
        raise ShrinkError(f"signoff wrote no extracted netlist {extracted}")
    return extracted


def extracted_width(path, device, kit):
    return extracted_size(path, device, kit, "w")


def extracted_length(path, device, kit):
    return extracted_size(path, device, kit, "l")


def extracted_size(path, device, kit, key):
    """w or l of the extracted transistor that joins the device's nets, in um."""
    model = kit.devices[device.model]
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm" or words[5] != model:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate == device.gate and {drain, source} == {device.drain, device.source}:
            found.append(words)
    if len(found) != 1:
        raise ShrinkError(f"{path}: {len(found)} transistors join {device.drain}, {device.gate} "
                          f"and {device.source}, expected 1")
    for word in found[0][6:]:
        name, _, value = word.partition("=")
        if name.lower() == key:
            scale = 1e6 if kit.unit == "m" else 1.0
            try:
                number = float(value[:-1]) if value.endswith("u") else float(value) * scale
            except ValueError:
                number = math.nan
            if not math.isfinite(number) or number <= 0:
                raise ShrinkError(f"{path}: the transistor of {device.name} has {key} = {value}")
            return round(number, 4)
    raise ShrinkError(f"{path}: the transistor of {device.name} has no {key}")


# Bench

def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S.*?)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name in found and found[name] != value:
            raise ShrinkError(f"the bench printed {name} twice ({found[name]}, {value})")
        found[name] = value
    return found


def read_bench(returncode, stdout, stderr):
    """upsets and drift_max_mv of one bench run, or ShrinkError."""
    if returncode != 0:
        raise ShrinkError(f"the bench exited with {returncode}:\n{tail(stdout + stderr)}")
    found = figures(stdout)
    if "upsets" not in found:
        raise ShrinkError(f"the bench printed no upsets line:\n{tail(stdout)}")
    if not re.fullmatch(r"\d+", found["upsets"]):
        raise ShrinkError(f"the bench printed upsets = {found['upsets']}, not a count")
    if "drift_max_mv" not in found:
        raise ShrinkError(f"the bench printed no drift_max_mv line:\n{tail(stdout)}")
    try:
        drift = float(found["drift_max_mv"])
    except ValueError:
        drift = math.nan
    if not math.isfinite(drift):
        raise ShrinkError(f"the bench printed drift_max_mv = {found['drift_max_mv']}, not a number")
    return int(found["upsets"]), drift


def bench(command, kit, corner, extracted, workdir, workers):
    arguments = command + ["--kit", kit.name, "--corner", corner, "--temp", f"{TEMP:g}",
                           "--netlist", str(extracted), "--workdir", str(workdir),
                           "--workers", str(workers)]
    result = run(arguments, ROOT, BENCH_TIMEOUT, "the retention bench")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "bench.log").write_text(f"$ {shlex.join(arguments)}\n{result.stdout}{result.stderr}")
    try:
        return read_bench(result.returncode, result.stdout, result.stderr)
    except ShrinkError as error:
        raise ShrinkError(f"{shlex.join(arguments)}\n{error}") from None


# Record

def commit():
    result = run(["git", "describe", "--always", "--dirty", "--abbrev=7"], ROOT, 60, "git")
    if result.returncode != 0:
        raise ShrinkError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def write_record(path, rows, notes):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowrad.shrink", description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--switch", action="append", choices=SWITCHES,
                        help="switch to sweep, repeated for more (default all four); "
                             "--length takes exactly one")
    parser.add_argument("--length", action="store_true",
                        help="lengthen the switch up the kit's length ladder instead of narrowing it")
    parser.add_argument("--corner", action="append",
                        help="corner of the kit, repeated for more (default every corner)")
    parser.add_argument("--bench-command",
                        help="command that runs the retention bench (default this Python with "
                             "-m lowrad bench retention); the driver adds --kit, --corner, --temp, "
                             "--netlist, --workdir and --workers")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("LOWRAD_WORKERS", "4")))
    parser.add_argument("--scratch", type=Path, default=ROOT / "build" / "shrink",
                        help="folder for the project copies (default build/shrink)")
    parser.add_argument("--out", type=Path,
                        help="CSV to write (default the record under tests/cases/shrunk_switch "
                             "for a whole sweep, else build/shrink/)")
    args = parser.parse_args(argv)
    if args.length and (args.switch is None or len(args.switch) != 1):
        parser.error("--length sweeps one switch: give exactly one --switch")

    started = time.monotonic()
    dimension = "l" if args.length else "w"
    try:
        kit = kits.get(args.kit)
        corners = args.corner or [corner.name for corner in kit.corners]
        for corner in corners:
            kit.corner(corner)
        switches = args.switch or list(SWITCHES)
        if args.length:
            whole = args.corner is None
            name = f"length_{kit.name}.csv"
        else:
            whole = args.switch is None and args.corner is None
            name = f"sweep_{kit.name}.csv"
        out = args.out or (RECORD / name if whole else args.scratch / name)
        command = shlex.split(args.bench_command) if args.bench_command \
            else [sys.executable, "-m", "lowrad", "bench", "retention"]
        scratch = args.scratch.resolve()
        if scratch.is_relative_to(ROOT) and not scratch.is_relative_to(ROOT / "build"):
            raise ShrinkError(f"{scratch} lies inside the project, where rsync would copy it into itself; "
                              f"use a folder under build/ or outside")
        points = sweep_points(ROOT / "sizing" / kit.name / f"{CELL}.json", kit, switches, dimension)
        check_models(kit, points)
        revision = commit()
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

        rows = []
        for device, width, length in points:
            value = length if args.length else width
            label = f"{device.name} {dimension} {value:g} um"
            folder = scratch / f"{device.name}_{dimension}{value:g}"
            say(f"{label}: copy, views, DRC, LVS and extraction in {netlist.relative(folder)}")
            scratch_copy(folder)
            write_override(folder, kit, device, dimension, value)
            extracted = extract(folder, kit)
            drawn = extracted_width(extracted, device, kit), extracted_length(extracted, device, kit)
            for key, asked, found in zip("wl", (width, length), drawn):
                if abs(found - asked) > 1e-6:
                    raise ShrinkError(f"{extracted}: {device.name} has {key} = {found:g} um, "
                                      f"not {asked:g}")

            for corner in corners:
                begun = time.monotonic()
                upsets, drift = bench(command, kit, corner, extracted,
                                      folder / "build" / "retention" / corner, args.workers)
                say(f"{label} {corner}: upsets = {upsets}, drift_max_mv = {drift:g} "
                    f"({time.monotonic() - begun:.0f} s)")
                rows.append(dict(switch=device.name, w_um=f"{width:g}", l_um=f"{length:g}",
                                 corner=corner, temp=f"{TEMP:g}", upsets=upsets,
                                 drift_max_mv=f"{drift:.3f}", extracted_w_um=f"{drawn[0]:g}",
                                 extracted_l_um=f"{drawn[1]:g}", commit=revision, date=date))
    except (ShrinkError, netlist.NetlistError, kits.KitError) as error:
        say(f"error: {error}")
        return 1

    notes = [f"generated by python -m lowrad.shrink {shlex.join(argv if argv is not None else sys.argv[1:])}".rstrip(),
             f"retention bench at {TEMP:g} C on each point's own extracted netlist, "
             f"run as {args.bench_command or 'python -m lowrad bench retention'}"]
    column = "l_um" if args.length else "w_um"
    end = ladder(LENGTHS_UM, kit, "length")[-1] if args.length else kit.min_width_um
    at_end = [name for name in switches
              if all(row[column] == f"{end:g}" for row in rows if row["switch"] == name)]
    if at_end:
        where = "top of the length ladder" if args.length else "minimum"
        notes.append(f"{', '.join(at_end)} sit at the {end:g} um {where} already, "
                     f"so their rows are the committed size alone")
    write_record(out, rows, notes)
    say(f"wrote {netlist.relative(out)} ({len(rows)} rows) in {time.monotonic() - started:.0f} s")

    failed = [row for row in rows if row["upsets"] > 0]
    for row in failed:
        say(f"upsets: {row['switch']} at w {row['w_um']} um, l {row['l_um']} um, {row['corner']}, "
            f"{row['upsets']} upsets")
    if not failed:
        say("no point of the sweep fails retention")
    return 0


if __name__ == "__main__":
    sys.exit(main())
