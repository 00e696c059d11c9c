#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC_FILES = [ROOT / "signoff" / "rx.limits.toml", ROOT / "signoff" / "rx.toml"]
CORNERS = ["tt", "ss_hot"]
SETTINGS = [("wire_scale_2", "wire_scale=2"), ("wire_scale_pi_2", "wire_scale_pi=2"),
            ("wire_scale_clk_2", "wire_scale_clk=2")]
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s+=\s+([-+0-9.eE]+|nan|inf|-inf)$")
BEGIN = ".. generated: wires"
END = ".. end generated"

# (label, bench, figure, format)
ROWS = [
    ("Eye height at the sampler input, transistor lane (mVppd)", "lane", "eye_height_mv", "{:.0f}"),
    ("Eye width at the sampler input, transistor lane (UI)", "lane", "eye_width_ui", "{:.3f}"),
    ("Eye height at 1e-12, model bench (mV)", "model", "eye_height_mv", "{:.0f}"),
    ("Eye width at 1e-12, model bench (UI)", "model", "eye_width_ui", "{:.3f}"),
    ("Eye height at 1e-12, eye bench (mVppd)", "eye", "eye_height_mv", "{:.0f}"),
    ("PRBS7 payload and edge errors", "lane", "errors", "{:.0f}"),
    ("PRBS7 payload bits compared", "lane", "bits", "{:.0f}"),
    ("Retiming setup slack with the code moving (ps)", "retiming", "setup_slack_ps", "{:.1f}"),
    ("Retiming hold slack with the code moving (ps)", "retiming", "hold_slack_ps", "{:.1f}"),
    ("D0 to D180 skew, transistor lane (ps)", "lane", "skew_d0_d180_ps", "{:.2f}"),
    ("Data to edge error, mean and 3 sigma over 16 seeds (ps)", "model", "data_edge_error_ps", "{:.2f}"),
    ("Interpolator largest step (ps)", "pi", "step_max_ps", "{:.2f}"),
    ("Interpolator INL (deg)", "pi", "inl_deg", "{:.2f}"),
    ("Interpolator duty cycle, lowest", "pi", "duty_min", "{:.3f}"),
    ("Interpolator duty cycle, highest", "pi", "duty_max", "{:.3f}"),
    ("Clock path, ck0 to the D0 sampler clock pin (ps)", "pi", "clock_path_ps", "{:.2f}"),
    ("Residual sampler offset, worst of seeds, samplers and temperatures (mV)", "sampler",
     "offset_residual_mv", "{:.2f}"),
    ("Timing margin at 1e-12, 300 ppm (UI)", "model", "timing_margin_ui", "{:.3f}"),
    ("CDR wander, peak to peak (UI)", "model", "wander_pp_ui", "{:.3f}"),
    ("CDR wander, lowest (UI)", "model", "wander_low_ui", "{:.3f}"),
    ("CDR wander, highest (UI)", "model", "wander_high_ui", "{:.3f}"),
    ("CDR lock drops after frame lock", "model", "lock_drops", "{:.0f}"),
    ("Words run after frame lock, the fewer of the two signs", "model", "lock_words", "{:.0f}"),
    ("Receive energy (pJ/bit)", "lane", "energy_pj_per_bit", "{:.3f}"),
    ("Pad to word latency at the worst slip (ns)", "lane", "latency_ns", "{:.2f}"),
]

# Targets of the plan that have no specification row; a miss is marked, not failed
TARGETS = {("pi", "duty_min"): {"min": 0.45}, ("model", "data_edge_error_ps"): {"max": 4.0}}


class TableError(RuntimeError):
    pass


# LIMITS

def limits(paths=SPEC_FILES):
    """The [[spec]] rows of the specification files, keyed by (bench, figure)."""
    found = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            bench, _, name = row["figure"].partition(".")
            if not name or ("min" not in row and "max" not in row):
                raise TableError(f"spec row {row.get('name')} has no bench figure or no limit")
            found.setdefault((bench, name), []).append(row)
    return found


def applies(row, corner):
    return "corners" not in row or corner in row["corners"]


def judged(rows, corner, value):
    """'fails' where a binding row at the corner is not met, 'misses stretch' where only a
    stretch row is not, else ''."""
    missed = [row for row in rows if applies(row, corner) and not met(row, value)]
    if any(not row.get("stretch") for row in missed):
        return "fails"
    return "misses stretch" if missed else ""


def met(row, value):
    if not math.isfinite(value):
        return False
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def bound_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"{row['min']:g} or more"
    return "0" if row["max"] == 0 else f"{row['max']:g} or less"


def limit_text(rows, target=None):
    """Each bound once, with its corners unless some row holds it at every corner."""
    corners = {}
    for row in rows:
        key = (bound_text(row), bool(row.get("stretch")))
        corners.setdefault(key, set())
        corners[key] = None if "corners" not in row or corners[key] is None else \
            corners[key] | set(row["corners"])
    parts = []
    for (bound, stretch), where in corners.items():
        text = bound if where is None else f"{bound} at " + ", ".join(
            corner for corner in ["tt", "ss_hot", "ss_cold", "ff_cold"] if corner in where)
        parts.append(f"stretch {text}" if stretch else text)
    if target:
        bound = f"{target['min']:g} or more" if "min" in target else f"{target['max']:g} or less"
        parts.append(f"{bound} (design target)")
    return "; ".join(parts) if parts else "none"


# RUN FOLDERS

def figures(log):
    """Figures printed as 'name = number' in a log, or None where there is no log."""
    log = Path(log)
    if not log.exists():
        return None
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def baseline_log(spec, bench, corner):
    return Path(spec) / bench / corner / "command.log"


def study_log(runs, setting, bench, corner):
    return Path(runs) / setting / corner / bench / "command.log"


def exit_code(log):
    path = Path(log).parent / "exit_code"
    if not path.exists():
        return None
    text = path.read_text().strip()
    try:
        return int(text)
    except ValueError:
        raise TableError(f"{path} holds no exit code: {text!r}") from None


def cell(log, name, fmt, rows, corner, target=None):
    values = figures(log)
    if values is None:
        return "not run"
    if name not in values:
        return "stopped"
    value = values[name]
    text = fmt.format(value)
    marks = [judged(rows, corner, value)]
    if not marks[0] and target and not met(target, value):
        marks = ["misses target"]
    # a figure printed by a bench that then failed is kept, and so is the failure
    if exit_code(log) not in (None, 0):
        marks.append("run failed")
    marks = [mark for mark in marks if mark]
    return f"{text} ({'; '.join(marks)})" if marks else text


def commit_of(folder):
    """Short commit of the checkout that holds a folder."""
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise TableError(f"no git checkout holds {folder}")
    return result.stdout.strip()


def study_commit(runs):
    path = Path(runs) / "commit"
    if not path.exists():
        raise TableError(f"the study folder {runs} names no commit")
    return path.read_text().strip()


# TABLE

def columns():
    """(heading, source, setting) for each column: the baseline and the settings at each corner."""
    found = []
    for corner in CORNERS:
        found.append((f"{corner} baseline", corner, None))
        for setting, label in SETTINGS:
            found.append((f"{corner} {label}", corner, setting))
    return found


def table(runs, spec, study, baseline, spec_files=SPEC_FILES, rows=ROWS):
    if not Path(spec).is_dir():
        raise TableError(f"no baseline run in {spec}")
    found = limits(spec_files)
    heads = columns()
    lines = [".. list-table:: Margins at scale 1 and with each wire setting doubled",
             "   :header-rows: 1", "",
             "   * - Margin", "     - Limit"] + [f"     - {head}" for head, _, _ in heads]
    for label, bench, name, fmt in rows:
        rules = found.get((bench, name), [])
        target = TARGETS.get((bench, name))
        lines += [f"   * - {label} ({bench} {name})", f"     - {limit_text(rules, target)}"]
        for _, corner, setting in heads:
            log = (baseline_log(spec, bench, corner) if setting is None
                   else study_log(runs, setting, bench, corner))
            lines.append(f"     - {cell(log, name, fmt, rules, corner, target)}")
    failed, commits = [], {}
    for setting, label in SETTINGS:
        for corner in CORNERS:
            for bench in sorted({bench for _, bench, _, _ in rows}):
                log = study_log(runs, setting, bench, corner)
                name = f"{bench} at {corner} with {label}"
                code = exit_code(log)
                if code not in (None, 0):
                    failed.append(f"{name} (exit {code})")
                if log.exists():
                    own = log.parent / "commit"
                    commits.setdefault(own.read_text().strip() if own.exists() else study, []).append(name)
    lines += ["", f"{study_text(study, commits)} Baseline from the signoff run of commit {baseline} "
              "at scale 1. A cell reads \"stopped\" where the bench ended before printing the figure "
              "and \"not run\" where the run has no log."]
    if failed:
        lines.append("Runs that exited with a failure: " + "; ".join(failed) + ".")
    return "\n".join(lines)


def study_text(study, commits):
    """The study's commit, and how many runs were made at each other one."""
    if set(commits) <= {study}:
        return f"Study runs at commit {study}."
    others = [f"{commit} ({len(names)} {'run' if len(names) == 1 else 'runs'})"
              for commit, names in sorted(commits.items()) if commit != study]
    return (f"Study started at commit {study}, with runs also at " + ", ".join(others)
            + ", each named in its run folder.")


def replaced(text, body):
    """Text with the lines between the wires markers replaced by body."""
    begins = [index for index, line in enumerate(text.splitlines()) if line.strip() == BEGIN]
    # other generated blocks in the same file end with the same line, so take the first after
    ends = [index for index, line in enumerate(text.splitlines())
            if line.strip() == END and begins and index > begins[0]]
    if len(begins) != 1 or not ends:
        raise TableError(f"the file needs one '{BEGIN}' line and one '{END}' line after it")
    lines = text.splitlines()
    kept = lines[:begins[0] + 1] + [""] + body.splitlines() + [""] + lines[ends[0]:]
    return "\n".join(kept) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the study's folder (build/wires)")
    parser.add_argument("spec", help="the baseline signoff run's spec folder, at scale 1")
    parser.add_argument("--baseline-commit", help="commit of the baseline run, where its checkout has moved on")
    parser.add_argument("--write", help="file to rewrite between its wires markers")
    args = parser.parse_args(argv)
    baseline = args.baseline_commit or commit_of(args.spec)
    body = table(args.runs, args.spec, study_commit(args.runs), baseline)
    if args.write:
        path = Path(args.write)
        path.write_text(replaced(path.read_text(), body))
    else:
        print(body)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"wires table: {error}", file=sys.stderr)
        sys.exit(1)
