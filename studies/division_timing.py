import argparse
import os
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


def copy_run(folder: Path, run: str, work: Path) -> Path:
    """A copy of one run's deck and cells, so that the timed runs leave sign-off's logs alone."""
    source = folder / "spec" / "division" / run
    target = work / run
    target.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise FileNotFoundError(f"{source / name} does not exist")
        shutil.copy(source / name, target / name)
    return target


def timed(folder: Path, spice_init: Path, cpu: int) -> float:
    """Wall time of one ngspice run, pinned to one processor; a failed run fails."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init))
    begin = time.perf_counter()
    done = subprocess.run(["taskset", "-c", str(cpu), "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    seconds = time.perf_counter() - begin
    if done.returncode != 0 or "error_pct" not in done.stdout:
        raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode})")
    return seconds


def main() -> None:
    parser = argparse.ArgumentParser(description="Median wall time of division bench runs from a sign-off folder.")
    parser.add_argument("folder", type=Path, help="a folder that signoff sim wrote, holding spice/ and spec/division/")
    parser.add_argument("runs", nargs="+", help="run folders, such as tt or tt_sample_13")
    parser.add_argument("--repeat", type=int, default=3)
    parser.add_argument("--work", type=Path, default=Path("build/studies/division_timing"))
    args = parser.parse_args()
    spice_init = args.folder / "spice"
    if not (spice_init / ".spiceinit").is_file():
        sys.exit(f"{spice_init / '.spiceinit'} does not exist")

    jobs = [(run, k) for run in args.runs for k in range(args.repeat)]
    copies = {(run, k): copy_run(args.folder, run, args.work / f"{run}_{k}") for run, k in jobs}
    cpus = sorted(os.sched_getaffinity(0))
    if len(cpus) < len(jobs):
        sys.exit(f"{len(jobs)} runs need as many processors, and {len(cpus)} are free")
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        seconds = dict(zip(jobs, pool.map(lambda job: timed(copies[job], spice_init, cpus[jobs.index(job)]), jobs)))
    for run in args.runs:
        times = [seconds[(run, k)] for k in range(args.repeat)]
        print(f"{run}: median {statistics.median(times):.1f} s of {', '.join(f'{t:.1f}' for t in times)}")


if __name__ == "__main__":
    main()
