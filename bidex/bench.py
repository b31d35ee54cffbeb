import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from bidex.base.errors import BidexError
from bidex.base.files import write_atomic
from bidex.base.runs import run_line

SUMMARY = re.compile(r"; (\d+) decks run and (\d+) from the cache, ngspice (\d+) s on (\d+) workers, "
                     r"(\d+) model loads, (\d+) analyses$")
STEPS = ("library", "qa")


@dataclass(frozen=True)
class Step:
    name: str
    attempt: str
    wall: float
    cpu: float
    decks: int
    cached: int
    ngspice: float
    workers: int
    loads: int
    analyses: int

    @property
    def efficiency(self):
        return self.ngspice / (self.wall * self.workers)


def read_summary(stderr, name, attempt, wall, cpu):
    """The pool's summary line, the last one bidex prints; a run without it cannot be judged."""
    lines = [line for line in stderr.splitlines() if line.strip()]
    match = SUMMARY.search(lines[-1]) if lines else None
    if match is None:
        raise BidexError(f"bidex {name} ({attempt}): no pool summary in its last line: {lines[-1] if lines else ''!r}")
    decks, cached, ngspice, workers, loads, analyses = (int(value) for value in match.groups())
    return Step(name, attempt, wall, cpu, decks, cached, float(ngspice), workers, loads, analyses)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bidex_script():
    """The bidex script of the environment that runs this one."""
    script = Path(sys.executable).with_name("bidex")
    if not script.is_file():
        raise BidexError(f"{script} not found; run make setup")
    return script


def run_step(name, attempt, build, jobs, cells):
    command = [str(bidex_script()), "--build", str(build), "--jobs", str(jobs), name, str(cells)]
    cpu = children_cpu()
    start = time.perf_counter()
    done = subprocess.run(command, capture_output=True, text=True)
    wall = time.perf_counter() - start
    if done.returncode != 0:
        tail = "\n".join(done.stderr.splitlines()[-5:])
        raise BidexError(f"bidex {name} ({attempt}) failed with status {done.returncode}:\n{tail}")
    return read_summary(done.stderr, name, attempt, wall, children_cpu() - cpu)


def check_cached(step):
    """A cached attempt in which any deck ran measures no cache, so it fails the benchmark."""
    if step.attempt == "cached" and (step.decks != 0 or step.cached == 0):
        raise BidexError(f"bidex {step.name} (cached) ran {step.decks} decks and took {step.cached} from the "
                         f"cache, where every deck should come from the cache of the fresh attempt")
    return step


def bench_text(steps, run, cores):
    lines = ["# Benchmark", "", run, "",
             f"The machine has {cores} cores. Each step ran as its own process, first into an empty build folder "
             "and then again into the same folder, where every deck came from the cache. CPU time is that of the "
             "process and all its ngspice runs; ngspice time is the sum of each run's wall time, one thread a run.",
             "", "| step | build | wall (s) | CPU (s) | ngspice (s) | workers | pool efficiency | decks run | "
             "from the cache | model loads per deck | analyses per model load |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for step in steps:
        loads = f"{step.loads / step.decks:.2f}" if step.decks else "none run"
        analyses = f"{step.analyses / step.loads:.1f}" if step.loads else "none run"
        lines.append(f"| bidex {step.name} | {step.attempt} | {step.wall:.0f} | {step.cpu:.0f} | {step.ngspice:.0f} | "
                     f"{step.workers} | {100 * step.efficiency:.0f} % | {step.decks} | {step.cached} | {loads} | "
                     f"{analyses} |")
    lines += ["", "Pool efficiency is ngspice time over wall time times workers. The cache speed-up is the fresh "
              "build's wall time over the cached one's:", ""]
    by_key = {(step.name, step.attempt): step for step in steps}
    for name in STEPS:
        fresh, cached = by_key[(name, "fresh")], by_key[(name, "cached")]
        lines.append(f"- bidex {name}: {fresh.wall / cached.wall:.0f} times")
    return "\n".join(lines) + "\n"


def bench_command(kit, args):
    build = Path(args.build) / "bench"
    shutil.rmtree(build, ignore_errors=True)
    steps = []
    for attempt in ("fresh", "cached"):
        for name in STEPS:
            steps.append(check_cached(run_step(name, attempt, build, args.jobs, args.cells)))
            print(f"bidex: bench {name} ({attempt}) took {steps[-1].wall:.0f} s", file=sys.stderr)
    run = run_line(f"bidex bench {args.cells} --jobs {args.jobs}")
    write_atomic(args.output, bench_text(steps, run, os.cpu_count()))
    print(f"bidex: benchmark written to {args.output}", file=sys.stderr)
