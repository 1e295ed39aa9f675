"""CI's sign-off step: every configuration's `signoff run`, one at a time, and its verdict.

A run counts only when signoff exits 0, its last line reads SIGNOFF PASS or SIGNOFF OPEN, and it leaves a
report.json written by that run with the same verdict. Anything else (a killed run, PARTIAL, an empty log,
a missing or stale report) fails the step.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN)(?: |$)")


def config_name(config):
    """The name signoff gives a configuration: its name key, else the file's stem."""
    path = Path(config)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config}: cannot read the configuration ({error})") from None
    name = table.get("name", path.stem)
    if not isinstance(name, str) or not name or "$" in name:
        raise ValueError(f"{config}: name {name!r} is no plain name, which the run's report folder needs")
    return name


def judge(returncode, log, report, started=None):
    """(ok, reason) for one finished run."""
    if returncode is None:
        return False, "the run did not finish"
    if returncode < 0:
        return False, f"killed by signal {-returncode}"
    if returncode != 0:
        return False, f"signoff exited {returncode}"
    lines = log.rstrip("\n").split("\n") if log.strip() else []
    if not lines:
        return False, "the log is empty"
    last = lines[-1]
    found = VERDICT.match(last)
    if not found:
        return False, f"the last line is not SIGNOFF PASS or SIGNOFF OPEN: {last[:120]!r}"
    report = Path(report)
    if not report.is_file():
        return False, f"{report} is missing"
    # file times come from a coarse clock that can lag time.time() by some milliseconds
    if started is not None and report.stat().st_mtime < started - 1:
        return False, f"{report} is older than the run"
    try:
        verdict = json.loads(report.read_text()).get("verdict")
    except (OSError, json.JSONDecodeError, AttributeError) as error:
        return False, f"{report} cannot be read: {error}"
    if verdict != found.group(1):
        return False, f"{report} says {verdict!r} but the log says {found.group(1)}"
    return True, f"SIGNOFF {found.group(1)}"


def run(config, command, jobs, logs):
    name = config_name(config)
    log_path = Path(logs) / f"{name}.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    started = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen([*command, "run", config, "-j", str(jobs)], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            log.write(line)
        process.wait()
    report = Path("build/signoff") / name / "report.json"
    ok, reason = judge(process.returncode, log_path.read_text(), report, started)
    return name, ok, reason, time.time() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs signoff on each configuration in turn and judges each run.")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--signoff", default="signoff", help="the command to run")
    parser.add_argument("--logs", default="build/ci")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    results = []
    for config in args.configs:
        try:
            results.append(run(config, args.signoff.split(), args.jobs, args.logs))
        except (ValueError, OSError) as error:
            results.append((config, False, str(error), 0.0))
    print("\nsign-off runs")
    for name, ok, reason, seconds in results:
        print(f"  {'ok  ' if ok else 'FAIL'} {name}: {reason} ({seconds:.0f} s)")
    pending = Path(args.pending)
    print(f"\n{pending}:")
    print(pending.read_text().rstrip() if pending.is_file() else "  (no pending list)")
    return 0 if results and all(ok for _, ok, _, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
