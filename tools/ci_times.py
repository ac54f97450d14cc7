#!/usr/bin/env python3
"""Where the time of a sign-off run goes: every ngspice run's wall and CPU time, by bench and
corner, for the README's CI table.

    python3 tools/ci_times.py sample OUT.csv      # beside a sign-off run (.ci/run starts it):
                                                  # every few seconds, each ngspice process's
                                                  # folder, deck, start and CPU time so far
    python3 tools/ci_times.py table OUT.csv       # the table, in Markdown

The sampler reads /proc: a process's CPU time is utime + stime of /proc/<pid>/stat (clock
ticks), its start the boot time plus starttime; each line of OUT.csv is a process's last
sample (pid, start, last seen, CPU s, folder, deck), written when the sampler is stopped
(SIGTERM or SIGINT) and every minute. A run's wall time is from its start to its last sample,
so it and its CPU time are short by at most one period (SAMPLE_S). The bench and corner of a
run come from its folder, .../spec/<bench>/<corner>/...; a run under another root than most
(a planted fault's copy of the project) is listed as "(copy)", and a run in a folder of
another shape under its folder.
"""
from __future__ import annotations

import csv
import os
import re
import signal
import sys
import time
from pathlib import Path

SAMPLE_S = 5.0
TICK = os.sysconf("SC_CLK_TCK")
FIELDS = ["pid", "start", "seen", "cpu_s", "folder", "deck"]


class TimesError(ValueError):
    pass


def parse_stat(text: str) -> tuple[float, int]:
    """(CPU seconds, start in clock ticks after boot) from a /proc/<pid>/stat line; the command
    name in parentheses may hold spaces."""
    try:
        rest = text[text.rindex(")") + 2:].split()
        utime, stime, start = int(rest[11]), int(rest[12]), int(rest[19])
    except (ValueError, IndexError) as exc:
        raise TimesError(f"not a /proc stat line: {text[:80]!r}") from exc
    return (utime + stime) / TICK, start


def boot_time() -> float:
    for ln in Path("/proc/stat").read_text().splitlines():
        if ln.startswith("btime "):
            return float(ln.split()[1])
    raise TimesError("/proc/stat has no btime")


def sample(runs: dict, boot: float) -> None:
    now = time.time()
    for d in os.listdir("/proc"):
        if not d.isdigit():
            continue
        try:
            if Path(f"/proc/{d}/comm").read_text().strip() != "ngspice":
                continue
            cpu, start = parse_stat(Path(f"/proc/{d}/stat").read_text())
            folder = os.readlink(f"/proc/{d}/cwd")
            args = Path(f"/proc/{d}/cmdline").read_bytes().split(b"\0")
        except (OSError, TimesError):
            continue          # ended between the listing and the read
        deck = next((a.decode() for a in reversed(args) if a.endswith(b".sp")), "")
        try:            # the run's name: the log its output goes to (<run>.log), else its deck
            out = os.readlink(f"/proc/{d}/fd/1")
            if out.endswith(".log") and not out.endswith("/run.log"):
                deck = out[:-4] + ".sp"
        except OSError:
            pass
        key = (d, start)
        r = runs.setdefault(key, {"pid": d, "start": boot + start / TICK, "folder": folder,
                                  "deck": Path(deck).name})
        r["seen"], r["cpu_s"] = now, cpu


def write(runs: dict, out: Path) -> None:
    tmp = out.with_suffix(".tmp")
    with open(tmp, "w", newline="") as f:
        w = csv.DictWriter(f, FIELDS)
        w.writeheader()
        for r in runs.values():
            w.writerow({k: r[k] for k in FIELDS})
    tmp.replace(out)


def run_sampler(out: Path) -> int:
    runs: dict = {}
    boot = boot_time()
    stop = []
    for s in (signal.SIGTERM, signal.SIGINT):
        signal.signal(s, lambda *_: stop.append(1))
    last = time.time()
    while not stop:
        sample(runs, boot)
        if time.time() - last > 60:
            write(runs, out)
            last = time.time()
        time.sleep(SAMPLE_S)
    write(runs, out)
    return 0


SPEC = re.compile(r"/spec/([^/]+)/([^/]+)")


def read_runs(path: Path) -> list[dict]:
    try:
        rows = list(csv.DictReader(open(path)))
    except OSError as exc:
        raise TimesError(f"{path}: {exc.strerror}") from exc
    if not rows or set(rows[0]) != set(FIELDS):
        raise TimesError(f"{path}: no runs, or not a table of {', '.join(FIELDS)}")
    out = []
    prefixes = [r["folder"][:m.start()] for r in rows if (m := SPEC.search(r["folder"]))]
    main_prefix = max(set(prefixes), key=prefixes.count) if prefixes else None
    for n, r in enumerate(rows, 2):
        try:
            start, seen, cpu = float(r["start"]), float(r["seen"]), float(r["cpu_s"])
        except ValueError as exc:
            raise TimesError(f"{path}: line {n} is not numeric") from exc
        if seen < start or cpu < 0:
            raise TimesError(f"{path}: line {n}: seen before its start, or negative CPU")
        m = SPEC.search(r["folder"])
        bench, corner = (m.group(1), m.group(2)) if m else (r["folder"], "")
        # a planted fault's run is made in a copy of the project: listed apart
        if m and r["folder"][:m.start()] != main_prefix:
            bench += " (copy)"
        run = Path(r["deck"]).stem if r["deck"] != "run.sp" else "deck"
        out.append({"bench": bench, "corner": corner, "run": run, "start": start,
                    "wall_s": seen - start, "cpu_s": cpu})
    return out


def table(runs: list[dict], t0: float | None = None) -> str:
    """Markdown: a line per bench and corner (its runs with wall / CPU minutes, its span from
    the first run's start to the last one's end, its CPU sum), in the order the benches began."""
    if not runs:
        raise TimesError("no runs")
    t0 = min(r["start"] for r in runs) if t0 is None else t0
    groups: dict = {}
    for r in sorted(runs, key=lambda r: r["start"]):
        groups.setdefault((r["bench"], r["corner"]), []).append(r)
    lines = ["| bench | corner | from (min) | span (min) | CPU (min) | runs: wall / CPU (min) |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for (bench, corner), rs in groups.items():
        a = min(r["start"] for r in rs)
        b = max(r["start"] + r["wall_s"] for r in rs)
        cpu = sum(r["cpu_s"] for r in rs)
        total += cpu
        each = ", ".join(f"{r['run']} {r['wall_s'] / 60:.1f} / {r['cpu_s'] / 60:.1f}" for r in rs)
        lines.append(f"| {bench} | {corner} | {(a - t0) / 60:.1f} | {(b - a) / 60:.1f} | "
                     f"{cpu / 60:.1f} | {each} |")
    end = max(r["start"] + r["wall_s"] for r in runs)
    lines.append(f"| all | | 0.0 | {(end - t0) / 60:.1f} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[0] not in ("sample", "table"):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    if argv[0] == "sample":
        return run_sampler(Path(argv[1]))
    try:
        print(table(read_runs(Path(argv[1]))))
    except TimesError as exc:
        print(f"ci_times: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
