# Characterisation command

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

from ..errors import UnfoldError
from . import corners as corners_module
from . import engine

COMMAND = "python -m unfold_pass.characterise"


def job(name, corner, cells, extracted, output, step_ps):
    """One cell at one corner, in a worker process of its own so that its children's CPU time is its own."""
    started = time.monotonic()
    try:
        cell = engine.library_cell(name, cells)
        header = corners_module.header(corner)
        result = engine.characterise(cell, corner, header, Path(extracted) / f"{name}.spice",
                                     Path(output) / corner.name / name, step_ps)
    except UnfoldError as exc:
        return name, corner.name, None, str(exc), time.monotonic() - started
    except OSError as exc:
        message = f"{name} at {corner.name}: cannot write {exc.filename or output}: {exc.strerror}"
        return name, corner.name, None, message, time.monotonic() - started
    return name, corner.name, result, None, time.monotonic() - started


def cores():
    """Cores that this process may run on."""
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="characterise cells into build/char/CORNER/CELL/result.json")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", action="append", required=True, help="a corner of signoff/unfold.toml; repeat for more")
    parser.add_argument("--jobs", type=int, default=cores(), help="cells and corners at once (default: one per core that this process may use)")
    parser.add_argument("--config", default=corners_module.CONFIG, help="signoff configuration that names the corners")
    parser.add_argument("--cells-folder", default="cells", help="folder of schematics and recipes")
    parser.add_argument("--extracted", default="build/extracted", help="folder of NAME.spice from signoff extract")
    parser.add_argument("--out", default="build/char", help="folder of CORNER/CELL run folders")
    parser.add_argument("--step", type=float, default=engine.MAX_STEP_PS, help="largest time step in ps")
    arguments = parser.parse_args(argv)

    # Find the corners
    try:
        known = corners_module.load(".", arguments.config)
    except UnfoldError as exc:
        print(f"{COMMAND}: {exc}", file=sys.stderr)
        return 1
    unknown = [name for name in arguments.corner if name not in known]
    if unknown:
        print(f"{COMMAND}: no corner {', '.join(unknown)} in {arguments.config} (known: {', '.join(known)})", file=sys.stderr)
        return 1
    if arguments.jobs < 1:
        print(f"{COMMAND}: --jobs must be at least 1", file=sys.stderr)
        return 1

    # Make the run folders' root
    try:
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
    except OSError as exc:
        print(f"{COMMAND}: cannot make the run folder {exc.filename or arguments.out}: {exc.strerror}", file=sys.stderr)
        return 1

    # Run every pair
    work = [(name, known[corner]) for corner in dict.fromkeys(arguments.corner) for name in dict.fromkeys(arguments.cells)]
    print(f"characterising {len(work)} cell and corner pairs with {min(arguments.jobs, len(work))} jobs", flush=True)
    failures, total_cpu, started = [], 0.0, time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(arguments.jobs, len(work))) as pool:
        futures = [pool.submit(job, name, corner, arguments.cells_folder, arguments.extracted, arguments.out, arguments.step)
                   for name, corner in work]
        for future in concurrent.futures.as_completed(futures):
            name, corner, result, error, wall = future.result()
            if error:
                failures.append(error)
                print(f"{corner} {name}: FAILED: {error}", flush=True)
                continue
            total_cpu += result["cpu_seconds"]
            print(f"{corner} {name}: {len(result['arcs'])} arcs, wall {wall:.1f} s, CPU {result['cpu_seconds']:.1f} s, "
                  f"-> {Path(arguments.out) / corner / name / engine.RESULT}", flush=True)
    print(f"done in {time.monotonic() - started:.1f} s wall, {total_cpu:.1f} s of ngspice CPU", flush=True)
    if failures:
        print(f"{COMMAND}: {len(failures)} of {len(work)} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
