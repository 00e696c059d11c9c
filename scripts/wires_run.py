#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# (setting, wire_scale, wire_scale_pi, wire_scale_clk)
SETTINGS = [("wire_scale_2", 2, 1, 1), ("wire_scale_pi_2", 1, 2, 1), ("wire_scale_clk_2", 1, 1, 2)]
CORNERS = ["ss_hot", "tt"]

# (bench, ngspice processes at once, CPU-minutes a corner in CI)
BENCHES = [("model", 2, 21), ("lane", 2, 15), ("sampler", 2, 13), ("retiming", 2, 8),
           ("pi", 1, 1.6), ("eye", 2, 0.8)]


class StudyError(RuntimeError):
    pass


def queue(settings=SETTINGS, corners=CORNERS, benches=BENCHES):
    """Every run, longest first: (setting, scales, corner, bench, processes)."""
    runs = [(cost, corner != "ss_hot", index, setting, scales, corner, bench, processes)
            for index, (setting, *scales) in enumerate(settings)
            for corner in corners
            for bench, processes, cost in benches]
    runs.sort(key=lambda run: (-run[0], run[1], run[2]))
    return [run[3:] for run in runs]


def selected(runs, names):
    """The runs named as SETTING/CORNER/BENCH, in queue order, or every run."""
    if not names:
        return runs
    known = {f"{setting}/{corner}/{bench}": run for run in runs
             for setting, _, corner, bench, _ in [run]}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise StudyError(f"no study runs named {unknown}")
    return [run for key, run in known.items() if key in names]


def of_settings(runs, pairs):
    """The runs of every bench at the settings and corners named as SETTING/CORNER, or every run."""
    if not pairs:
        return runs
    known = {f"{setting}/{corner}" for setting, _, corner, _, _ in runs}
    unknown = [pair for pair in pairs if pair not in known]
    if unknown:
        raise StudyError(f"no study settings named {unknown}")
    return [run for run in runs if f"{run[0]}/{run[2]}" in pairs]


def command(bench, corner, scales, folder, python=sys.executable):
    wire_scale, wire_scale_pi, wire_scale_clk = scales
    return [python, str(ROOT / "benches" / f"{bench}.py"), "--corner", corner,
            "--wire-scale", str(wire_scale), "--wire-scale-pi", str(wire_scale_pi),
            "--wire-scale-clk", str(wire_scale_clk), "--run-folder", str(Path(folder).resolve())]


def commit():
    """Short commit of the checkout, marked where files differ from it."""
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise StudyError("the study runs from a git checkout, to name its commit")
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def pick(pending, free):
    """Index of the first pending run that fits in the free processes, or None."""
    for index, run in enumerate(pending):
        if run[-1] <= free:
            return index
    return None


def run_one(argv, folder, record):
    """Run a bench with its log in its folder; record its exit code and CPU-seconds
    (its own and every child's that it waited for)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "exit_code").unlink(missing_ok=True)
    (folder / "command.log.cmd").write_text(" ".join(argv) + "\n")
    (folder / "commit").write_text(commit() + "\n")
    started = time.monotonic()
    with open(folder / "command.log", "w") as log:
        process = subprocess.Popen(argv, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record.update(code=process.returncode, cpu_s=usage.ru_utime + usage.ru_stime,
                  wall_s=time.monotonic() - started)
    (folder / "exit_code").write_text(f"{process.returncode}\n")
    (folder / "cpu_s").write_text(f"{record['cpu_s']:.0f}\n")


def study(folder, processes, runs, python=sys.executable, poll_s=5.0, again=False):
    if processes < 2:
        raise StudyError("the benches run two ngspice processes at once, so --processes must be 2 or more")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # a run made again keeps the study's commit, and its own folder names the one it ran at
    if not again:
        (folder / "commit").write_text(commit() + "\n")
    elif not (folder / "commit").exists():
        raise StudyError(f"{folder} holds no study to run again")
    pending = list(runs)
    active, finished = [], []
    print(f"wire study started {time.strftime('%H:%M:%S', time.gmtime())} UTC, "
          f"{len(pending)} runs, up to {processes} ngspice processes", flush=True)
    while pending or active:
        for entry in [entry for entry in active if not entry[0].is_alive()]:
            active.remove(entry)
            _, run, record = entry
            finished.append((run, record))
            setting, _, corner, bench, _ = run
            print(f"{time.strftime('%H:%M:%S', time.gmtime())} ended {setting} {corner} {bench}: "
                  f"exit {record.get('code')}, {record.get('cpu_s', 0):.0f} CPU-s", flush=True)
        free = processes - sum(entry[1][-1] for entry in active)
        index = pick(pending, free)
        while index is not None:
            run = pending.pop(index)
            setting, scales, corner, bench, _ = run
            where = folder / setting / corner / bench
            record = {}
            worker = threading.Thread(target=run_one,
                                      args=(command(bench, corner, scales, where, python), where, record))
            worker.start()
            active.append((worker, run, record))
            print(f"{time.strftime('%H:%M:%S', time.gmtime())} started {setting} {corner} {bench}",
                  flush=True)
            free -= run[-1]
            index = pick(pending, free)
        if pending or active:
            time.sleep(poll_s)
    failed = [(run, record) for run, record in finished if record.get("code") != 0]
    print(f"wire study ended {time.strftime('%H:%M:%S', time.gmtime())} UTC", flush=True)
    for (setting, _, corner, bench, _), record in finished:
        print(f"  {setting} {corner} {bench}: exit {record.get('code')}, "
              f"{record.get('cpu_s', 0):.0f} CPU-s", flush=True)
    return finished, failed


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--processes", type=int, default=4,
                        help="ngspice processes side by side, each bench's own counted")
    parser.add_argument("--folder", default=str(ROOT / "build" / "wires"))
    parser.add_argument("--only", action="append", metavar="SETTING/CORNER/BENCH",
                        help="run this one of the study's runs again (repeatable)")
    parser.add_argument("--setting", action="append", metavar="SETTING/CORNER",
                        help="a new study of every bench at this setting and corner only (repeatable)")
    args = parser.parse_args(argv)
    try:
        if args.only and args.setting:
            raise StudyError("--only runs a study's runs again, --setting starts a new study; give one")
        runs = selected(of_settings(queue(), args.setting), args.only)
        _, failed = study(args.folder, args.processes, runs, again=bool(args.only))
    except StudyError as error:
        print(f"wire study failed: {error}", file=sys.stderr)
        return 1
    for (setting, _, corner, bench, _), record in failed:
        print(f"failed: {setting} {corner} {bench} (exit {record.get('code')})", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
