import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import characterise as characterisation
from . import gate as release_gate
from . import findings as kit_findings
from . import playback as ecsm_playback
from . import lock, preflight, refine, release, sta, sweep
from . import proof as design_proof
from .bench import runner
from .config import ROOT, ConfigError, Flow, jobs, short_name
from .kit import Kit

FAILURES_SHOWN = 3  # per arc
BUILD = ROOT / "build"


class Stages:
    def __init__(self):
        self.rows = []

    def run(self, name, action, count=None):
        started = time.monotonic()
        pools = len(runner.POOLS)
        print(f"== {name}", file=sys.stderr, flush=True)
        value = action()
        self.rows.append({"stage": name, "seconds": round(time.monotonic() - started, 1),
                          "transients": count(value) if count else "",
                          "overhead": runner.overhead(runner.POOLS[pools:]), "pools": runner.POOLS[pools:]})
        return value


def extract(out, cells=None):
    command = [sys.executable, "-m", "oxdroop.extract", "extract", "--out", str(out)]
    if cells:
        command += ["--cells", ",".join(cells)]
    subprocess.run(command, check=True, cwd=ROOT)


def libs(scope, workers=None, cache=None):
    flow = Flow()
    _, corners = flow.scope(scope)
    steps = flow.steps(scope)
    workers = workers or jobs()
    out = BUILD / scope

    # A run starts from nothing, so that a run that fails halfway leaves no output of an earlier one.
    shutil.rmtree(out, ignore_errors=True)
    shutil.rmtree(BUILD / "signoff" / f"{flow.library}-{scope}_unreleased", ignore_errors=True)
    if out.exists():
        raise SystemExit(f"libs: {out} could not be removed")
    out.mkdir(parents=True)

    if cache:
        os.environ["OXDROOP_CACHE"] = str(cache)
    stages = Stages()
    stages.run("extract", lambda: extract(out / "cells"))
    if flow.refines(scope):
        stages.run("refine", lambda: refine.refine(flow, scope, workers, out), lambda count: count)
        flow = Flow()
    models = stages.run("characterise", lambda: characterisation.characterise(flow, flow.pairs(scope), workers, out),
                        model_transients)
    kit = Kit(flow.kit)
    headers = {corner.name: kit.header(corner.family) for corner in corners + steps}
    stages.run("write unreleased", lambda: release.write_unreleased(flow, out, corners, headers, models))
    medians = stages.run("kit medians", lambda: release.kit_medians(scope, out, corners, models, headers))
    release.write_disable_kit(out, models)

    # STEPS
    # A cell whose family base misses its kit median, or whose grid there misses between points, is not measured at
    # the family's steps.
    pairs = release_gate.step_pairs(flow, scope, models, medians,
                                    {corner.name: headers[corner.name].time_unit for corner in corners})
    models += stages.run("characterise steps", lambda: characterisation.characterise(flow, pairs, workers, out),
                         model_transients)
    stages.run("write unreleased steps", lambda: release.write_unreleased(flow, out, corners + steps, headers, models))
    dcalc = stages.run("report_dcalc", lambda: sta.check(
        flow, kit, out, corners + steps, headers, models, workers,
        lambda corner: release_gate.library_path(out, "unreleased", corner.name, flow)))
    # A miss is printed at once, because a later stage can stop on the same fault before the run ends.
    dcalc_status = print_dcalc_misses(dcalc)

    stages.run("sweep", lambda: sweep.sweep(flow, kit, flow.pairs(scope), workers, out, flow.sweep_pattern(scope)),
               lambda value: value[1])
    try:
        played = stages.run("playback", lambda: run_playback(flow, scope, kit, out, workers, corners + steps))
    except ecsm_playback.PlaybackError as error:
        print(f"\nplayback: {error}")
        return max(1, print_failures(models))
    print_playback_misses(played, headers, flow)
    try:
        timed = stages.run("proof", lambda: run_proof(flow, kit, out, workers, corners + steps))
    except design_proof.ProofError as error:
        print(f"\nproof: {error}")
        return max(1, print_failures(models))
    path_status = print_path_misses(timed[1], flow)
    try:
        found = stages.run("findings", lambda: run_findings(flow, scope, kit, out))
    except kit_findings.FindingsError as error:
        print(f"\nfindings: {error}")
        return max(1, print_failures(models))
    stages.run("release", lambda: release.release(flow, scope, out, corners + steps, headers, models, kit, found))
    try:
        stages.run("map released", lambda: design_proof.map_released(
            flow, out, lambda corner: release_gate.library_path(out, "lib", corner, flow), corners + steps))
    except design_proof.ProofError as error:
        print(f"\nproof: {error}")
        return max(1, print_failures(models))
    (out / "stages.json").write_text(json.dumps({"jobs": workers, "stages": stages.rows}, indent=1))
    print_stages(stages.rows, workers)
    return max(print_failures(models), dcalc_status, path_status)


def print_dcalc_misses(rows):
    missed = sta.misses(rows)
    if missed:
        print("\nreport_dcalc on the unreleased library misses the transistor-level run (all rows in sta/dcalc.csv)")
        for row in missed:
            print(f"  {sta.describe(row)}")
    return 1 if missed else 0


def print_playback_misses(played, headers, flow):
    """A cell that misses is left out of the released library, which the gate then checks against the list."""
    missed = ecsm_playback.misses(played[0], headers, flow)
    if missed:
        print("\nECSM playback misses the transistor-level chain (all rows in validate/playback.csv)")
        for line in missed:
            print(f"  {line}")


def run_proof(flow, kit, out, workers, corners):
    return design_proof.proof(flow, kit, out, workers,
                              lambda corner: release_gate.library_path(out, "unreleased", corner, flow), corners)


def print_path_misses(rows, flow):
    """A path that misses leaves its cells out of that corner's released library, and a chain that could not be
    measured fails the run."""
    bound = float(flow.proof["bound_pct"])
    missed = [row for row in rows if row[12] or abs(float(row[10])) > bound]
    if missed:
        print("\nTimed paths that miss the transistor-level chain (all rows in proof/paths.csv)")
        for row in missed:
            print(f"  {row[12]}" if row[12] else
                  f"  {row[0]} path {row[1]} {row[2]} to {row[3]}: {float(row[10]):+.2f}% against {bound:.2f}%")
    return 1 if any(row[12] for row in rows) else 0


def proof(scope):
    flow = Flow()
    _, corners = flow.scope(scope)
    corners += flow.steps(scope)
    out = BUILD / scope
    try:
        _, rows = run_proof(flow, Kit(flow.kit), out, jobs(), corners)
        status = print_path_misses(rows, flow)
        design_proof.map_released(flow, out, lambda corner: release_gate.library_path(out, "lib", corner, flow),
                                  corners)
    except design_proof.ProofError as error:
        print(f"proof: {error}")
        return 1
    print(f"proof: {out / 'proof' / 'proof.md'}")
    return status


def run_playback(flow, scope, kit, out, workers, corners):
    return ecsm_playback.playback(flow, scope, kit, out, workers,
                                  lambda corner: release_gate.library_path(out, "unreleased", corner, flow), corners)


def playback(scope):
    flow = Flow()
    _, corners = flow.scope(scope)
    kit = Kit(flow.kit)
    corners += flow.steps(scope)
    try:
        played = run_playback(flow, scope, kit, BUILD / scope, jobs(), corners)
        print_playback_misses(played, {corner.name: kit.header(corner.family) for corner in corners}, flow)
        run_findings(flow, scope, kit, BUILD / scope)
    except (ecsm_playback.PlaybackError, kit_findings.FindingsError) as error:
        print(f"playback: {error}")
        return 1
    print(f"playback: {BUILD / scope / 'playback' / 'playback.md'}")
    return 0


def model_transients(models):
    return sum(model.transients for model in models)


def print_failures(models):
    failed = [model for model in models if model.errors]
    if not failed:
        return 0
    print("\nfailed runs (all of them in validate/errors.csv)")
    for model in failed:
        print(f"  {short_name(model.cell)} {model.corner}: no table, {len(model.errors)} failed runs")
        for arc in model.arcs:
            for error in arc.errors[:FAILURES_SHOWN]:
                print(f"    {error}")
            if len(arc.errors) > FAILURES_SHOWN:
                print(f"    and {len(arc.errors) - FAILURES_SHOWN} more of {arc.name}")
    return 1


def run_findings(flow, scope, kit, out):
    return kit_findings.findings(flow, scope, kit, out,
                                 lambda corner: release_gate.library_path(out, "unreleased", corner, flow))


def findings(scope):
    flow = Flow()
    try:
        run_findings(flow, scope, Kit(flow.kit), BUILD / scope)
    except kit_findings.FindingsError as error:
        print(f"findings: {error}")
        return 1
    print(f"findings: {BUILD / scope / 'findings' / 'findings.md'}")
    return 0


def gate(scope):
    flow = Flow()
    try:
        return release_gate.gate(flow, scope, BUILD / scope)
    except release_gate.ReleaseError as error:
        print(f"gate: {error}")
        return 1


def print_stages(rows, workers):
    """Each stage's time, and its workers' time split into ngspice's transients, circuit loads, idle tails and the
    rest, with the worker time over the time in transients."""
    print(f"\nstage times on {workers} workers, in seconds")
    print(f"{'stage':<22} {'wall':>7} {'transients':>10} {'workers':>8} {'tran':>7} {'loads':>5} {'load':>7} "
          f"{'hits':>6} {'idle':>7} {'rest':>7} {'ratio':>6}")
    for row in rows:
        figures = row["overhead"]
        ratio = f"{figures['ratio']:.2f}" if figures["ratio"] is not None else "-"
        print(f"{row['stage']:<22} {row['seconds']:>7} {row['transients']!s:>10} {figures['worker']:>8.1f} "
              f"{figures['tran']:>7.1f} {figures['loads']:>5} {figures['load']:>7.1f} {figures['hits']:>6} "
              f"{figures['idle']:>7.1f} {figures['rest']:>7.1f} {ratio:>6}")
    whole = runner.overhead([pool for row in rows for pool in row["pools"]])
    if whole["ratio"] is not None:
        print(f"all stages: {whole['worker']:.1f} s of workers for {whole['trans']} transients, "
              f"{whole['tran']:.1f} s in tran, {whole['load']:.1f} s in {whole['loads']} loads, "
              f"{whole['idle']:.1f} s idle and {whole['rest']:.1f} s in the rest, {whole['ratio']:.2f} times the "
              "transients")


def bench(scope):
    cache = BUILD / "bench" / scope / "cache"
    shutil.rmtree(cache, ignore_errors=True)
    return libs(scope, cache=cache)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oxdroop")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("libs", "bench", "gate", "findings", "playback", "proof"):
        command = commands.add_parser(name)
        command.add_argument("--scope", default="ci")
    arguments = parser.parse_args(argv)
    run = {"libs": libs, "gate": gate, "bench": bench, "findings": findings, "playback": playback,
           "proof": proof}[arguments.command]

    # A wrong setting is the user's to fix, so it gets one line and the status of a usage error. The scope is
    # checked first, so that gate names a wrong scope rather than its missing output.
    try:
        preflight.check(Flow(), arguments.scope)
    except ConfigError as error:
        print(error, file=sys.stderr)
        return 2
    command = f"oxdroop {arguments.command} --scope {arguments.scope}"
    try:
        with lock.held(BUILD / f"{arguments.scope}.lock", f"build/{arguments.scope}", command):
            return run(arguments.scope)
    except lock.Busy as error:
        print(f"{arguments.command}: {error}", file=sys.stderr)
        return 1
    except ConfigError as error:
        print(error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
