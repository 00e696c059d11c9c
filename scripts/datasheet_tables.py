#!/usr/bin/env python3
"""The datasheet's tables, written from the logs and report of one signoff run.

    python3 scripts/datasheet_tables.py SIGNOFF_FOLDER --run "CI's run of COMMIT" [--write doc/datasheet.rst]

SIGNOFF_FOLDER is the run's build/signoff/rx (its report.json and spec/ folder). With
--write, the text between each pair of lines

    .. generated: NAME
    .. end generated

in the file is replaced by the table NAME, for the names this script writes; other
generated blocks (the wire-load table) are left to their own generators. A marker without
its table, or a table without its marker, fails.
"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import readme_results  # noqa: E402

CORNERS = readme_results.CORNERS
UI_PS = 62.5
BIT_RATE = 16e9
NAMES = ["conditions", "rows", "targets", "budget", "agreement", "power"]

SOURCE = {
    "lane": "schematic, transistor lane",
    "channel": "channel model",
    "pi": "schematic, pi bench",
    "pi_glitch": "schematic, glitch deck",
    "sampler": "schematic, sampler bench",
    "retiming": "schematic, retiming bench",
    "model": "model",
    "eye": "model, eye bench",
    "logic": "RTL on the model",
    "reset": "RTL",
    "flow": "layout, routed logic",
}


class DatasheetError(RuntimeError):
    pass


def spec_rows(root=ROOT):
    """Every [[spec]] row of the locked limits and of the project's own configuration."""
    rows = []
    for name in ("rx.limits.toml", "rx.toml"):
        with open(Path(root) / "signoff" / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not rows:
        raise DatasheetError("no [[spec]] rows found")
    return rows


def corner_table(root=ROOT):
    with open(Path(root) / "signoff" / "rx.limits.toml", "rb") as handle:
        table = tomllib.load(handle)
    return table["corner"]


def pending_keys(root=ROOT):
    path = Path(root) / "signoff" / "pending"
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def number(value):
    return f"{value:g}"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {number(row['max'])} {unit}".strip())
    if not parts:
        raise DatasheetError(f"row {row['name']} has no limit")
    text = ", ".join(parts)
    return text + (" (stretch)" if row.get("stretch") else "")


def value_text(spec, bench, corner, name):
    values = readme_results.figures(spec, bench, corner)
    if values is None:
        return "not run"
    if name not in values:
        return "stopped"
    return f"{values[name]:.4g}"


def verdicts(report):
    """Each spec row's status and text from signoff's report."""
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError as error:
        raise DatasheetError(f"the report has no spec check ({error})") from None
    judged = {item["name"]: (item["status"], item["text"]) for item in items}
    # stretch rows gate nothing, so the report gives them as notes
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"stretch row (\w+), (met|not met): (.*)", note)
        if match:
            judged[match.group(1)] = ("pass" if match.group(2) == "met" else "fail", match.group(3))
    return judged


def verdict_text(status, name, pending, stretch):
    if status == "pass":
        return "met"
    if stretch:
        return "stretch, not met"
    if f"rx:spec:{name}" in pending:
        return "not met, on the pending list"
    return "not met"


def list_table(head, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [head] + body:
        for index, cell in enumerate(row):
            text = str(cell).replace("\\|", "|").replace("|", "\\|") or " "
            lines.append(("   * - " if index == 0 else "     - ") + text)
    return "\n".join(lines)


def rows_table(signoff, root=ROOT):
    spec = Path(signoff) / "spec"
    report = json.loads((Path(signoff) / "report.json").read_text())
    judged = verdicts(report)
    pending = pending_keys(root)
    body = []
    for row in spec_rows(root):
        bench, _, figure = row["figure"].partition(".")
        if row["name"] not in judged:
            raise DatasheetError(f"the report does not judge row {row['name']}")
        status, _ = judged[row["name"]]
        corners = row.get("corners", CORNERS)
        values = []
        for corner in CORNERS:
            if corner in corners:
                values.append(value_text(spec, bench, corner, figure))
            elif readme_results.figures(spec, bench, corner) is not None:
                values.append(f"({value_text(spec, bench, corner, figure)})")
            else:
                values.append("")
        body.append([row["name"], row["about"], limit_text(row), ", ".join(corners)] + values
                    + [SOURCE.get(bench, bench), verdict_text(status, row["name"], pending, row.get("stretch"))])
    return list_table(["Row", "Figure", "Limit", "Judged at"] + CORNERS + ["Source", "Verdict"], body)


def targets_table(spec):
    """The design targets of the plan's budgets, which are no rows of the specification."""
    body = []
    for label, limit, bench, name, fmt, source in readme_results.LANE + readme_results.BLOCKS:
        if "design target" not in limit:
            continue
        cells = [readme_results.cell(spec, bench, corner, name, fmt) for corner in CORNERS]
        body.append([label, limit.replace(" (design target)", "")] + cells + [source])
    if not body:
        raise DatasheetError("no design targets found")
    return list_table(["Target", "Limit"] + CORNERS + ["Source"], body)


def conditions_table(root=ROOT):
    body = []
    for corner in corner_table(root):
        params = corner.get("params", {})
        body.append([corner["name"], corner["process"], f"{corner['vdd']:.3f}", f"{corner['temp']}",
                     f"{params.get('res_spread', 1.0):.2f}", f"{params.get('cap_spread', 1.0):.2f}"])
    return list_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors",
                       "Capacitors and wires"], body)


def need(values, names, where):
    if values is None:
        raise DatasheetError(f"no log for {where}")
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{where} has no {', '.join(missing)}")
    return values


def budget_parts(model):
    """Each side's margin from the bathtub width, the loop's wander, the data-to-edge bound
    and the locked phase's place in the eye (UI); the sides must match the bench's own."""
    half = model["eye_width_ui"] / 2
    centre = model["lock_from_centre_ui"]
    early = model["data_edge_early_ps"] / UI_PS
    late = model["data_edge_late_ps"] / UI_PS
    left = half + centre + model["wander_low_ui"] + early
    right = half - centre - model["wander_high_ui"] - late
    for side, value, printed in (("left", left, model["left_margin_ui"]),
                                 ("right", right, model["right_margin_ui"])):
        if abs(value - printed) > 0.002:
            raise DatasheetError(f"the {side} side adds to {value:.4f} UI, the bench printed {printed:.4f}")
    if abs(2 * min(left, right) - model["timing_margin_ui"]) > 0.002:
        raise DatasheetError("twice the smaller side is not the printed timing margin")
    return {"half": half, "centre": centre, "early": early, "late": late,
            "left": left, "right": right}


def worst_corner(spec):
    margins = {}
    for corner in CORNERS:
        values = readme_results.figures(spec, "model", corner)
        if values and "timing_margin_ui" in values:
            margins[corner] = values["timing_margin_ui"]
    if len(margins) != len(CORNERS):
        raise DatasheetError("the model bench has no timing margin at every corner")
    return min(margins, key=margins.get)


BUDGET_NAMES = ["eye_width_ui", "lock_from_centre_ui", "wander_low_ui", "wander_high_ui",
                "data_edge_early_ps", "data_edge_late_ps", "left_margin_ui", "right_margin_ui",
                "timing_margin_ui"]


def budget_cells(model):
    """Early and late cells of each budget item, the sides and the binding side."""
    parts = budget_parts(model)
    cells = [(f"{parts['half']:.4f}", f"{parts['half']:.4f}"),
             (f"{parts['centre']:+.4f}", f"{-parts['centre']:+.4f}"),
             (f"{model['wander_low_ui']:+.4f}", f"{-model['wander_high_ui']:+.4f}"),
             (f"{parts['early']:+.4f}", f"{-parts['late']:+.4f}"),
             (f"{parts['left']:.4f}", f"{parts['right']:.4f}")]
    return cells, parts, "early" if parts["left"] <= parts["right"] else "late"


def doubled_figures(log_path):
    """The model bench's figures from a log of a run with every route doubled; a log of any
    other wire setting fails."""
    values = {}
    for line in Path(log_path).read_text().splitlines():
        match = readme_results.FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    scales = (values.get("wire_scale"), values.get("wire_scale_pi"), values.get("wire_scale_clk"))
    if scales != (2.0, 1.0, 1.0):
        raise DatasheetError(f"{log_path} is no run with every route doubled (wire scales {scales})")
    return need(values, BUDGET_NAMES, f"the model bench's log {log_path}")


def budget_table(spec, doubled=None):
    """The budget at the corner with the least margin, and beside it, where doubled gives
    (corner, figures, run name), the same corner's model with every route doubled."""
    corner = worst_corner(spec)
    model = need(readme_results.figures(spec, "model", corner), BUDGET_NAMES, f"the model bench at {corner}")
    cells, parts, binding = budget_cells(model)
    labels = ["Half the bathtub width at 1e-12 with the 12 mV offset",
              "Locked phase from the bathtub centre, as it moves that side's wall",
              "CDR wander at every period, its extreme on that side",
              "Data-to-edge error, |mean| + 3 sigma with the code part, that side's bound",
              "Side's margin"]
    heads = [f"Item at {corner} (UI)", "Early side", "Late side"]
    body = [[label, early, late] for label, (early, late) in zip(labels, cells)]
    text = (f"The {binding} side binds at {corner}, so the timing margin is "
            f"{model['timing_margin_ui']:.4f} UI, twice that side's {min(parts['left'], parts['right']):.4f}, "
            f"against the row's 0.15 UI.")
    if doubled is not None:
        doubled_corner, figures, run = doubled
        if doubled_corner != corner:
            raise DatasheetError(f"the run with every route doubled is at {doubled_corner}, "
                                 f"the least margin at {corner}")
        wide_cells, wide_parts, wide_binding = budget_cells(figures)
        heads += ["Early, every route doubled", "Late, every route doubled"]
        body = [row + list(pair) for row, pair in zip(body, wide_cells)]
        text += (f" With every route doubled ({run}) the {wide_binding} side binds and the margin is "
                 f"{figures['timing_margin_ui']:.4f} UI.")
    return f"{list_table(heads, body)}\n\n{text}"


def agreement_table(spec):
    rows = [("Eye height of the model against transistors, lane pattern (%)", "model_height_error_pct", "{:.1f}"),
            ("Eye width of the model against transistors, lane pattern (%)", "model_width_error_pct", "{:.1f}"),
            ("Decision point of the model against transistors, worse of D0 and D180 (UI)",
             "centring_difference_ui", "{:+.3f}")]
    body = [[label] + [readme_results.cell(spec, "lane", corner, name, fmt) for corner in CORNERS]
            for label, name, fmt in rows]
    return list_table(["Agreement"] + CORNERS, body)


def power_table(spec):
    body = {"slices": [], "buffers": [], "rest": [], "lane": []}
    for corner in CORNERS:
        pi = need(readme_results.figures(spec, "pi", corner), ["slice_power_uw", "clkbuf_power_uw"],
                  f"the pi bench at {corner}")
        lane = need(readme_results.figures(spec, "lane", corner), ["energy_pj_per_bit"],
                    f"the lane at {corner}")
        total = lane["energy_pj_per_bit"] * 1e-12 * BIT_RATE * 1e3
        slices = 4 * pi["slice_power_uw"] / 1e3
        buffers = 4 * pi["clkbuf_power_uw"] / 1e3
        rest = total - slices - buffers
        if rest <= 0:
            raise DatasheetError(f"the interpolators and clock buffers draw more than the lane at {corner}")
        for key, value in (("slices", slices), ("buffers", buffers), ("rest", rest), ("lane", total)):
            body[key].append(f"{value:.2f}")
    labels = {"slices": ("Four interpolator slices", "pi bench, every code in turn, the lane's loads"),
              "buffers": ("Four clock buffers", "pi bench, the sampler and demux clock loads"),
              "rest": ("Termination, buffer, samplers and demux", "lane less the two above, an estimate"),
              "lane": ("Lane", "lane's supply over whole frames of PRBS7")}
    rows = [[labels[key][0]] + body[key] + [labels[key][1]] for key in ("slices", "buffers", "rest", "lane")]
    flow = readme_results.figures(spec, "flow", "tt")
    if flow and "power_slow_uw" in flow and "power_fast_uw" in flow:
        rows.append(["Logic (rx_logic, routed)", "", f"{flow['power_slow_uw'] / 1e3:.3f}", "",
                     f"{flow['power_fast_uw'] / 1e3:.3f}",
                     "flow, OpenROAD's estimate on the kit's slow and fast libraries"])
    return list_table(["Block (mW)"] + CORNERS + ["Source"], rows)


def tables(signoff, root=ROOT, doubled=None):
    signoff = Path(signoff)
    if not (signoff / "report.json").is_file() or not (signoff / "spec").is_dir():
        raise DatasheetError(f"no signoff run in {signoff}")
    return {"conditions": conditions_table(root), "rows": rows_table(signoff, root),
            "targets": targets_table(signoff / "spec"), "budget": budget_table(signoff / "spec", doubled),
            "agreement": agreement_table(signoff / "spec"), "power": power_table(signoff / "spec")}


def replaced(text, generated):
    """The file's text with each of this script's generated blocks replaced."""
    found = re.findall(r"^\.\. generated: (\w+)$", text, re.MULTILINE)
    ours = [name for name in found if name in NAMES]
    if sorted(ours) != sorted(generated) or len(set(ours)) != len(ours):
        raise DatasheetError(f"markers {ours} do not match the tables {sorted(generated)}")
    for name, body in generated.items():
        pattern = re.compile(rf"(^\.\. generated: {name}\n).*?(^\.\. end generated$)", re.DOTALL | re.MULTILINE)
        if not pattern.search(text):
            raise DatasheetError(f"no end marker after the {name} marker")
        text = pattern.sub(lambda match: match.group(1) + "\n" + body + "\n\n" + match.group(2), text, count=1)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff", help="the run's build/signoff/rx folder")
    parser.add_argument("--run", required=True, help="the run's name, for the tables' heading")
    parser.add_argument("--write", help="file to rewrite between its markers")
    parser.add_argument("--doubled", nargs=3, metavar=("CORNER", "LOG", "RUN"),
                        help="the model bench's log with every route doubled at CORNER, and its run's name")
    args = parser.parse_args(argv)
    doubled = None
    if args.doubled:
        corner, log, run = args.doubled
        doubled = (corner, doubled_figures(log), run)
    generated = tables(args.signoff, doubled=doubled)
    generated = {name: f"From {args.run}.\n\n{body}" for name, body in generated.items()}
    readme_results.emit(generated, args.write, replaced)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, readme_results.ResultsError, OSError, KeyError, ValueError) as error:
        print(f"datasheet tables: {error}", file=sys.stderr)
        sys.exit(1)
