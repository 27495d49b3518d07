#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# budget.py  bench CPU against the plan's budget
# ----------------------------------------------------------------------------

import resource
import subprocess
import sys

# CPU-seconds of one run on one core, architecture section 8
BUDGET_S = {
    "dco":   270,
    "carry": 150,
    "ring":  60,
    "duty":  120,
    "model": 540,
    "loop":  960,
    "logic": 60,
    "reset": 10,
    "flow":  720,
}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(bench, command):
    """Run command, pass its output on, and return its exit code and CPU-seconds."""
    if bench not in BUDGET_S:
        raise ValueError(f"no budget for bench {bench!r}")
    if not command:
        raise ValueError("no command to run")
    before = children_cpu()
    done = subprocess.run(command)
    return done.returncode, children_cpu() - before


def report(bench, cpu):
    budget = BUDGET_S[bench]
    print(f"cpu_total_s = {cpu:.1f}")
    print(f"cpu_budget_s = {budget}")
    if cpu > budget:
        print(f"budget.py: {bench} took {cpu:.0f} CPU-s against its budget of {budget}", file=sys.stderr)


def main(arguments):
    if len(arguments) < 3 or arguments[1] != "--":
        print("usage: budget.py BENCH -- COMMAND ...", file=sys.stderr)
        return 2
    bench, command = arguments[0], arguments[2:]
    try:
        status, cpu = run(bench, command)
    except (ValueError, OSError) as failure:
        print(f"budget.py: {failure}", file=sys.stderr)
        return 2
    sys.stdout.flush()
    report(bench, cpu)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
