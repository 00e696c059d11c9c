#!/usr/bin/env python3
import argparse
import re
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from benches.lib.spice import CROSSINGS  # noqa: E402
from wires_run import StudyError, commit, run_one  # noqa: E402

# (bench, extra arguments, figures read from its log)
BENCHES = [("retiming", [], ["setup_slack_ps", "hold_slack_ps"]),
           ("sampler", ["--curve-only"], ["trim_range_mv", "trim_step_max_mv"]),
           ("pi", [], ["step_max_ps", "inl_deg", "duty_min", "duty_max"])]


def command(bench, extra, crossing, folder, python=sys.executable):
    return [python, str(ROOT / "benches" / f"{bench}.py"), "--corner", crossing,
            "--run-folder", str(Path(folder).resolve())] + extra


def read_figures(log_text, names):
    """The named 'name = number' figures of a bench log; a missing one is an error."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"no {', '.join(missing)} in the log")
    return found


def tables(results, crossings):
    """The three tables of doc/corners.rst from each run's figures, or the reason it has none."""
    rows = {
        "pi": ("Largest step", "INL", "Duty", lambda f: (f"{f['step_max_ps']:.3f} ps", f"{f['inl_deg']:.2f} deg",
                                                         f"{100 * f['duty_min']:.1f} to {100 * f['duty_max']:.1f}%")),
        "sampler": ("Range", "Largest step", None, lambda f: (f"+-{f['trim_range_mv']:.1f} mV",
                                                              f"{f['trim_step_max_mv']:.2f} mV")),
        "retiming": ("Setup slack", "Hold slack", None, lambda f: (f"{f['setup_slack_ps']:.2f} ps",
                                                                   f"{f['hold_slack_ps']:.2f} ps")),
    }
    text = []
    for bench, (first, second, third, values) in rows.items():
        heads = ["Crossing", first, second] + ([third] if third else [])
        lines = []
        for crossing in crossings:
            entry = results.get((crossing, bench))
            if entry is None or "error" in entry:
                reason = entry["error"] if entry else "not run"
                lines.append([crossing, f"no figure ({reason})"] + [""] * (len(heads) - 2))
            else:
                lines.append([crossing] + list(values(entry["figures"])))
        widths = [max(len(row[index]) for row in [heads] + lines) for index in range(len(heads))]
        rule = "  ".join("=" * width for width in widths)
        text += [f"{bench}:", "", rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(),
                 rule]
        text += ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in lines]
        text += [rule, ""]
    return "\n".join(text)


def study(folder, crossings, parallel):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "commit").write_text(commit() + "\n")
    pending = [(crossing, bench, extra, names) for bench, extra, names in BENCHES for crossing in crossings]
    active, results = [], {}
    print(f"crossed corners started {time.strftime('%H:%M:%S', time.gmtime())} UTC, {len(pending)} runs",
          flush=True)
    while pending or active:
        for entry in [entry for entry in active if not entry[0].is_alive()]:
            active.remove(entry)
            _, (crossing, bench, _, names), record, where = entry
            if record.get("code") != 0:
                results[(crossing, bench)] = {"error": f"exit {record.get('code')}"}
            else:
                try:
                    results[(crossing, bench)] = {"figures": read_figures((where / "command.log").read_text(), names)}
                except StudyError as error:
                    results[(crossing, bench)] = {"error": str(error)}
            print(f"{time.strftime('%H:%M:%S', time.gmtime())} ended {crossing} {bench}: exit {record.get('code')}, "
                  f"{record.get('cpu_s', 0):.0f} CPU-s", flush=True)
        while pending and len(active) < parallel:
            crossing, bench, extra, names = pending.pop(0)
            where = folder / bench / crossing
            record = {}
            worker = threading.Thread(target=run_one, args=(command(bench, extra, crossing, where), where, record))
            worker.start()
            active.append((worker, (crossing, bench, extra, names), record, where))
            print(f"{time.strftime('%H:%M:%S', time.gmtime())} started {crossing} {bench}", flush=True)
        if pending or active:
            time.sleep(5)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "corners"))
    parser.add_argument("--parallel", type=int, default=3, help="benches side by side")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS),
                        help="run this crossing only (repeatable)")
    args = parser.parse_args(argv)
    crossings = args.crossing or list(CROSSINGS)
    try:
        results = study(args.folder, crossings, args.parallel)
    except StudyError as error:
        print(f"crossed corners failed: {error}", file=sys.stderr)
        return 1
    text = tables(results, crossings)
    (Path(args.folder) / "tables.rst").write_text(text)
    print(f"\nrun at {(Path(args.folder) / 'commit').read_text().strip()}\n\n{text}")
    return 1 if any("error" in entry for entry in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
