#!/usr/bin/env python3
"""ARCLO crossing runs"""
import argparse
import csv
import re
import shlex
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/arclo_crossings.toml"
ORIGINAL = "signoff/arclo.toml"
OUT = "build/crossings"
RECORD = "doc/crossings.csv"
COLUMNS = ["crossing", "bench", "condition", "figure", "value", "status", "command"]

# benches run at every crossing, with their own flags ({vdd} is the crossing's supply)
BENCHES = [
    ("replica", []),
    ("startup", []),
    ("trim", ["--at", "vdd={vdd}"]),
    ("ifbw", []),
    ("idd", []),
    ("comp", ["--samples", "4"]),
    ("noise", []),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"(?P<least>{NUMBER})(?:\.\.(?P<greatest>{NUMBER})(?:\(sigma (?P<sigma>{NUMBER})\))?)?")
NAME = re.compile(r"[A-Za-z_]\w*")
PROGRESS = threading.Lock()


class CrossingError(Exception):
    pass


@dataclass
class Figure:
    condition: str
    name: str
    value: str
    failed: bool = False


@dataclass
class Run:
    crossing: str
    bench: str
    command: list
    figures: list = field(default_factory=list)
    failure: str = ""


# reading what signoff sim printed

def read_figures(body, condition=""):
    """Figures of one printed line: name=value, name=least..greatest(sigma s), name=none."""
    figures = []
    seen = set()
    for token in body.split(", "):
        name, equals, value = token.partition("=")
        if not equals or not NAME.fullmatch(name):
            raise CrossingError(f"not a figure: {token!r}")
        if name in seen:
            raise CrossingError(f"figure {name} appears twice in one line")
        seen.add(name)
        if value == "none":
            figures.append(Figure(condition, name, "none (printed no number)", failed=True))
            continue
        match = VALUE.fullmatch(value)
        if not match:
            raise CrossingError(f"figure {name}: not a number or a range: {value!r}")
        if match["greatest"] is None:
            figures.append(Figure(condition, name, value))
            continue
        if float(match["least"]) > float(match["greatest"]):
            raise CrossingError(f"figure {name}: range {value!r} runs downward")
        figures.append(Figure(condition, f"{name} least", match["least"]))
        figures.append(Figure(condition, f"{name} greatest", match["greatest"]))
        if match["sigma"] is not None:
            if float(match["sigma"]) < 0:
                raise CrossingError(f"figure {name}: negative sigma in {value!r}")
            figures.append(Figure(condition, f"{name} sigma", match["sigma"]))
    return figures


# signoff sim cuts a long line after a figure: "name=value and 9 more"
CUT = re.compile(r"(?P<value>\S+) and (?P<more>\d+) more")
POST_LINE = re.compile(rf"\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>{NUMBER})\s*")


def cut_line(body):
    """The body of a printed line up to where signoff sim cut it, and whether it was cut."""
    tokens = body.split(", ")
    match = CUT.fullmatch(tokens[-1].partition("=")[2])
    if not match:
        return body, False
    name = tokens[-1].partition("=")[0]
    return ", ".join(tokens[:-1] + [f"{name}={match['value']}"]), True


def read_post(folder):
    """The post's figures of the one run in folder (signoff's run folders under spec/BENCH/)."""
    folder = Path(folder)
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if len(runs) != 1:
        raise CrossingError(f"{folder}: {len(runs)} run folders, expected one")
    post = runs[0] / "post.log"
    if not post.is_file():
        raise CrossingError(f"{post}: no such file")
    figures = []
    for line in post.read_text().splitlines():
        if not line.strip():
            continue
        match = POST_LINE.fullmatch(line)
        if not match:
            raise CrossingError(f"{post}: not a figure: {line.strip()!r}")
        figures.append(Figure("", match["name"], match["value"]))
    if not figures:
        raise CrossingError(f"{post}: no figures")
    return figures


def read_output(text, bench, crossing, status, runs=None):
    """Figures and failure message of one `signoff sim` run, from its output and exit status.

    A line that signoff sim cut short is completed from the post's own log in runs, the bench's
    folder of run folders.
    """
    head = re.compile(rf"{re.escape(bench)} {re.escape(crossing)}(?: (?P<condition>[^:]+))?: (?P<body>.*)")
    said = [line.strip() for line in text.splitlines() if line.strip()]
    lines = [match for match in (head.fullmatch(line) for line in said) if match]
    if status != 0:
        message = "; ".join(match["body"] for match in lines) or (said[-1] if said else "no output")
        return [], f"signoff sim exited with {status}: {message}"
    if not lines:
        raise CrossingError(f"no line for bench {bench} at {crossing} in the output")
    figures = []
    for match in lines:
        body, was_cut = cut_line(match["body"])
        condition = match["condition"] or ""
        line = read_figures(body, condition)
        if was_cut:
            if runs is None:
                raise CrossingError(f"the line of {bench} at {crossing} is cut short, and no run folder was given")
            if len(lines) != 1:
                raise CrossingError(f"the line of {bench} at {crossing} is cut short among {len(lines)} lines")
            shown = {figure.name for figure in line}
            line += [Figure(condition, figure.name, figure.value) for figure in read_post(runs)
                     if figure.name not in shown]
        figures += line
    return figures, ""


def read_log(path, bench, crossing, status, runs=None):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such log")
    text = path.read_text()
    if status == 0 and not text.strip():
        raise CrossingError(f"{path}: empty log")
    return read_output(text, bench, crossing, status, runs)


# the record

def rows(run):
    command = shlex.join(run.command)
    if run.failure:
        return [[run.crossing, run.bench, "", "", run.failure, "failed", command]]
    return [[run.crossing, run.bench, figure.condition, figure.name, figure.value,
             "failed" if figure.failed else "ok", command] for figure in run.figures]


def failed(run):
    return bool(run.failure) or any(figure.failed for figure in run.figures)


def write_record(path, runs, label):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {label}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for run in runs:
            writer.writerows(rows(run))


def table(runs, crossings):
    """Figures down, crossings across; a failed run marks each row of its bench."""
    cells = {}
    for run in runs:
        cells.setdefault(run.bench, {})
        for figure in run.figures:
            column = cells[run.bench].setdefault(figure.name, {})
            text = "failed" if figure.failed else figure.value
            column[run.crossing] = " / ".join(filter(None, [column.get(run.crossing), text]))
    for run in runs:
        if run.failure:
            if not cells[run.bench]:
                cells[run.bench]["(run)"] = {}
            for column in cells[run.bench].values():
                column[run.crossing] = "failed"
    header = ["bench", "figure", *crossings]
    body = [[bench, name, *(column.get(crossing, "-") for crossing in crossings)]
            for bench, figures in cells.items() for name, column in figures.items()]
    widths = [max(len(row[index]) for row in [header, *body]) for index in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [header, *body])


# configuration

def load(path):
    path = ROOT / path
    if not path.is_file():
        raise CrossingError(f"{path}: no such configuration")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def copy_problems(config, original, benches):
    """Where the crossing configuration's copies of library, cells, spice and benches differ from the original."""
    problems = [f"[{key}] differs from {ORIGINAL}" for key in ("library", "cell", "spice")
                if config.get(key) != original.get(key)]
    theirs = {bench["name"]: bench for bench in original.get("bench", [])}
    ours = {bench["name"]: bench for bench in config.get("bench", [])}
    for name in benches:
        if name not in theirs:
            problems.append(f"bench {name} is not in {ORIGINAL}")
        elif ours.get(name) != theirs[name]:
            problems.append(f"bench {name}: copy its [[bench]] table from {ORIGINAL} into {CONFIG}")
    return problems


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        clean = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=ROOT).returncode == 0
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + ("" if clean else " with uncommitted changes")


# runs

def say(line):
    with PROGRESS:
        print(line, flush=True)


def command_for(bench, flags, crossing, vdd, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", crossing,
            *(flag.format(vdd=f"{vdd:g}") for flag in flags),
            "--out", f"{out}/{crossing}/{bench}", "-j", "1"]


def run_one(bench, flags, crossing, vdd, out):
    command = command_for(bench, flags, crossing, vdd, out)
    log = ROOT / out / crossing / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    say(f"started {bench} at {crossing}")
    try:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return Run(crossing, bench, command, failure=f"signoff sim did not start: {error}")
    log.write_text(done.stdout)
    try:
        figures, failure = read_log(log, bench, crossing, done.returncode,
                                    ROOT / out / crossing / bench / "spec" / bench)
    except CrossingError as error:
        return Run(crossing, bench, command, failure=f"unreadable output ({log}): {error}")
    return Run(crossing, bench, command, figures, failure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=[name for name, _ in BENCHES],
                        help="run only this bench (repeatable); the record is then labelled a trial")
    parser.add_argument("--crossing", action="append",
                        help="run only this crossing (repeatable); the record is then labelled a trial")
    parser.add_argument("--jobs", type=int, default=3, choices=[1, 2, 3], help="runs at once, one thread each")
    parser.add_argument("--out", default=OUT, help="run folder, relative to the project")
    parser.add_argument("--record", default=RECORD, help="CSV record, relative to the project")
    args = parser.parse_args(argv)

    # check the configuration
    try:
        config = load(CONFIG)
        original = load(ORIGINAL)
    except (CrossingError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    supplies = {corner["name"]: corner["vdd"] for corner in config.get("corner", [])}
    benches = [(name, flags) for name, flags in BENCHES if not args.bench or name in args.bench]
    crossings = list(dict.fromkeys(args.crossing or supplies))
    unknown = [name for name in crossings if name not in supplies]
    problems = copy_problems(config, original, [name for name, _ in benches])
    problems += [f"crossing {name} is not a corner of {CONFIG}" for name in unknown]
    if not supplies:
        problems.append(f"{CONFIG} has no corner")
    if problems:
        for problem in problems:
            print(f"crossings: {problem}", file=sys.stderr)
        return 2

    # run every bench at every crossing
    jobs = [(bench, flags, crossing) for crossing in crossings for bench, flags in benches]
    print(f"crossings: {len(jobs)} runs ({len(benches)} benches at {len(crossings)} crossings), "
          f"{args.jobs} at once, in {args.out}", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_one, bench, flags, crossing, supplies[crossing], args.out): (bench, crossing)
                   for bench, flags, crossing in jobs}
        for count, future in enumerate(as_completed(futures), 1):
            run = future.result()
            results[futures[future]] = run
            state = f"FAILED: {run.failure}" if run.failure else (
                f"{len(run.figures)} figures" + (", some printed no number" if failed(run) else ""))
            say(f"[{count}/{len(jobs)}] {run.bench} at {run.crossing}: {state}")
    runs = [results[(bench, crossing)] for bench, _, crossing in jobs]

    # write the record
    where = commit()
    if len(benches) == len(BENCHES) and len(crossings) == len(supplies):
        label = (f"Generated by tools/crossings.py (make crossings) at {where}: every bench at every "
                 f"crossing of {CONFIG}, figures as signoff sim printed them, not judged against limits")
    else:
        label = (f"Trial, not the crossing record: benches {', '.join(name for name, _ in benches)} at "
                 f"{', '.join(crossings)} only; generated by tools/crossings.py at {where}")
    write_record(ROOT / args.record, runs, label)
    print(table(runs, crossings))
    failures = [run for run in runs if failed(run)]
    for run in failures:
        print(f"failed: {run.bench} at {run.crossing}: {run.failure or 'a figure printed no number'}")
    print(f"crossings: {len(runs)} runs, {len(failures)} failed; record in {args.record}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
