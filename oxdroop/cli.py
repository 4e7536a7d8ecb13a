import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import characterise as characterisation
from . import release, sweep
from .config import ROOT, Flow, jobs, short_name
from .kit import Kit


class Stages:
    def __init__(self):
        self.rows = []

    def run(self, name, action, count=None):
        started = time.monotonic()
        print(f"== {name}", file=sys.stderr, flush=True)
        value = action()
        self.rows.append({"stage": name, "seconds": round(time.monotonic() - started, 1),
                          "transients": count(value) if count else ""})
        return value


def extract(out, cells=None):
    command = [sys.executable, "-m", "oxdroop.extract", "extract", "--out", str(out)]
    if cells:
        command += ["--cells", ",".join(cells)]
    subprocess.run(command, check=True, cwd=ROOT)


def libs(scope, workers=None, cache=None):
    flow = Flow()
    cells, corners = flow.scope(scope)
    workers = workers or jobs()
    out = ROOT / "build" / scope
    if cache:
        os.environ["OXDROOP_CACHE"] = str(cache)
    stages = Stages()
    stages.run("extract", lambda: extract(out / "cells"))
    models = stages.run("characterise", lambda: characterisation.characterise(flow, cells, corners, workers, out),
                        lambda models: sum(model.transients for model in models))
    kit = Kit(flow.kit)
    headers = {corner.name: kit.header(corner.name) for corner in corners}
    stages.run("write unreleased", lambda: release.write_unreleased(flow, out, corners, headers, models))
    medians = stages.run("kit medians", lambda: release.kit_medians(scope, out, corners, models))
    swept = stages.run("sweep", lambda: sweep.sweep(flow, kit, cells, corners, workers, out), lambda value: value[1])
    misses = [{"cell": point.cell, "family": point.family, "arc": point.arc, "edge": point.edge,
               "point": list(point.point), "reason": point.reason} for point in sweep.misses(swept[0])]
    (out / "sweep" / "misses.json").write_text(json.dumps(misses, indent=1))
    stages.run("release", lambda: release.release(flow, scope, out, corners, headers, models, medians, misses))
    (out / "stages.json").write_text(json.dumps({"jobs": workers, "stages": stages.rows}, indent=1))
    print_stages(stages.rows, workers)
    return 0


def gate(scope):
    flow = Flow()
    path = ROOT / "build" / scope / "release.json"
    if not path.is_file():
        print(f"gate: {path} is missing; run oxdroop libs --scope {scope} first")
        return 1
    return release.gate(flow, scope, json.loads(path.read_text()))


def print_stages(rows, workers):
    print(f"\nstage times on {workers} workers")
    print(f"{'stage':<18} {'seconds':>8} {'transients':>11}")
    for row in rows:
        print(f"{row['stage']:<18} {row['seconds']:>8} {row['transients']!s:>11}")


def bench(scope):
    cache = ROOT / "build" / "bench" / "cache"
    shutil.rmtree(cache, ignore_errors=True)
    return libs(scope, cache=cache)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oxdroop")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("libs", "bench", "gate"):
        command = commands.add_parser(name)
        command.add_argument("--scope", default="ci")
    arguments = parser.parse_args(argv)
    if arguments.command == "libs":
        return libs(arguments.scope)
    if arguments.command == "gate":
        return gate(arguments.scope)
    return bench(arguments.scope)


if __name__ == "__main__":
    sys.exit(main())
