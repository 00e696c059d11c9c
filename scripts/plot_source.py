import datetime
import json
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def head_commit():
    """The working tree's commit, marked when the tree holds uncommitted changes."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    return commit + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def run_commit(parameters):
    """The commit that a run's parameters record, if they record one."""
    if parameters and parameters.exists():
        commit = json.loads(parameters.read_text()).get("commit")
        if commit:
            return f"commit {commit}"
    return "commit not recorded"


def describe(source, run, command, commit):
    """One line naming the run a plot is drawn from."""
    source = Path(source)
    written = datetime.datetime.fromtimestamp(source.stat().st_mtime, datetime.timezone.utc)
    try:
        shown = source.resolve().relative_to(ROOT)
    except ValueError:
        shown = source
    return (f"{run}, {commit}, `{command}`, "
            f"drawn from {shown} of {written:%Y-%m-%d %H:%M} UTC")


def note(plot, line):
    """Write the run's line beside the plot and print it."""
    plot = Path(plot)
    plot.with_suffix(".txt").write_text(line + "\n")
    print(f"wrote {plot.relative_to(ROOT)}: {line}")
