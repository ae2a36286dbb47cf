"""Retention of RATF2 with one switch narrowed step by step, on extracted netlists."""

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
STEPS_UM = (0.84, 0.64, 0.42)
TEMP = 100.0
COLUMNS = ("switch", "w_um", "l_um", "corner", "temp", "upsets", "drift_max_mv",
           "extracted_w_um", "commit", "date")
RECORD = ROOT / "tests" / "cases" / "shrunk_switch"

BUILD_TIMEOUT = 900
BENCH_TIMEOUT = 4 * 3600


class ShrinkError(RuntimeError):
    pass


def say(message):
    print(f"shrink: {message}", file=sys.stderr, flush=True)


# Sweep points

def widths(committed, kit):
    ladder = [committed] + [width for width in STEPS_UM if width < committed - 1e-9]
    if ladder[-1] > kit.min_width_um + 1e-9:
        ladder.append(kit.min_width_um)
    return ladder


def sweep_points(sizing_path, kit, switches):
    cell = netlist.read_cell(ROOT / "cells" / f"{CELL}.spice")
    sizes = netlist.read_sizing(sizing_path, cell)
    if netlist.read_overrides(sizing_path, cell):
        raise ShrinkError(f"{sizing_path} already sizes devices alone; the sweep starts from role sizes")
    points = []
    for name in switches:
        device = cell.device(name)
        for width in widths(sizes[device.width], kit):
            points.append((device, width, sizes[device.length]))
    return points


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


def write_override(folder, kit, device, width):
    path = folder / "sizing" / kit.name / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["devices"] = {device.name: {"w": width}}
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
    """Width of the extracted transistor that joins the device's nets."""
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
        key, _, value = word.partition("=")
        if key.lower() == "w":
            scale = 1e6 if kit.unit == "m" else 1.0
            number = float(value[:-1]) if value.endswith("u") else float(value) * scale
            return round(number, 4)
    raise ShrinkError(f"{path}: the transistor of {device.name} has no w")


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
                        help="switch to sweep, repeated for more (default all four)")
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

    started = time.monotonic()
    try:
        kit = kits.get(args.kit)
        corners = args.corner or [corner.name for corner in kit.corners]
        for corner in corners:
            kit.corner(corner)
        switches = args.switch or list(SWITCHES)
        whole = args.switch is None and args.corner is None
        out = args.out or (RECORD / f"sweep_{kit.name}.csv" if whole
                           else args.scratch / f"sweep_{kit.name}.csv")
        command = shlex.split(args.bench_command) if args.bench_command \
            else [sys.executable, "-m", "lowrad", "bench", "retention"]
        scratch = args.scratch.resolve()
        if scratch.is_relative_to(ROOT) and not scratch.is_relative_to(ROOT / "build"):
            raise ShrinkError(f"{scratch} lies inside the project, where rsync would copy it into itself; "
                              f"use a folder under build/ or outside")
        points = sweep_points(ROOT / "sizing" / kit.name / f"{CELL}.json", kit, switches)
        revision = commit()
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

        rows = []
        for device, width, length in points:
            label = f"{device.name} {width:g} um"
            folder = scratch / f"{device.name}_w{width:g}"
            say(f"{label}: copy, views, DRC, LVS and extraction in {netlist.relative(folder)}")
            scratch_copy(folder)
            write_override(folder, kit, device, width)
            extracted = extract(folder, kit)
            drawn = extracted_width(extracted, device, kit)
            if abs(drawn - width) > 1e-6:
                raise ShrinkError(f"{extracted}: {device.name} is {drawn} um wide, not {width:g}")

            for corner in corners:
                begun = time.monotonic()
                upsets, drift = bench(command, kit, corner, extracted,
                                      folder / "build" / "retention" / corner, args.workers)
                say(f"{label} {corner}: upsets = {upsets}, drift_max_mv = {drift:g} "
                    f"({time.monotonic() - begun:.0f} s)")
                rows.append(dict(switch=device.name, w_um=f"{width:g}", l_um=f"{length:g}",
                                 corner=corner, temp=f"{TEMP:g}", upsets=upsets,
                                 drift_max_mv=f"{drift:.3f}", extracted_w_um=f"{drawn:g}",
                                 commit=revision, date=date))
    except (ShrinkError, netlist.NetlistError, kits.KitError) as error:
        say(f"error: {error}")
        return 1

    at_minimum = [name for name in switches
                  if all(row["w_um"] == f"{kit.min_width_um:g}" for row in rows if row["switch"] == name)]
    notes = [f"generated by python -m lowrad.shrink {shlex.join(argv if argv is not None else sys.argv[1:])}".rstrip(),
             f"retention bench at {TEMP:g} C on each point's own extracted netlist, "
             f"run as {args.bench_command or 'python -m lowrad bench retention'}"]
    if at_minimum:
        notes.append(f"{', '.join(at_minimum)} sit at the {kit.min_width_um:g} um minimum already, "
                     f"so their rows are the committed size alone")
    write_record(out, rows, notes)
    say(f"wrote {netlist.relative(out)} ({len(rows)} rows) in {time.monotonic() - started:.0f} s")

    failed = [row for row in rows if row["upsets"] > 0]
    for row in failed:
        say(f"upsets: {row['switch']} at {row['w_um']} um, {row['corner']}, "
            f"{row['upsets']} upsets")
    if not failed:
        say("no point of the sweep fails retention")
    return 0


if __name__ == "__main__":
    sys.exit(main())
