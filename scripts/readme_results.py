#!/usr/bin/env python3
"""The README's tables of results, written from the logs of one signoff run.

    python3 scripts/readme_results.py [SPEC_FOLDER] [--write README.md]

SPEC_FOLDER is the run's build/signoff/rx/spec (the default). Each table's cells are the
figures that the benches printed at each corner; a bench folder without a log reads
"not run", and a log without the figure "stopped" (the bench exited before printing it).
With --write, the text between each pair of markers

    <!-- generated: NAME -->
    <!-- end generated -->

in the README is replaced by the table NAME; a marker without its table, or a table without
its markers, fails.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s+=\s+([-+0-9.eE]+)$")

# (label, limit, bench, figure, format, source)
LANE = [
    ("PRBS7 payload and edge errors", "0", "lane", "errors", "{:.0f}", "schematic"),
    ("Payload bits compared", "254 or more", "lane", "bits", "{:.0f}", "schematic"),
    ("Eye height at the sampler input (mVppd)", "50 or more at ss", "lane", "eye_height_mv", "{:.0f}", "schematic"),
    ("Eye width at the sampler input (UI)", "0.45 or more at ss", "lane", "eye_width_ui", "{:.3f}", "schematic"),
    ("Model eye for the same pattern (mVppd)", "", "lane", "model_eye_height_mv", "{:.0f}", "model"),
    ("Model eye width for the same pattern (UI)", "", "lane", "model_eye_width_ui", "{:.3f}", "model"),
    ("Model against transistors, height (%)", "20 or less", "lane", "model_height_error_pct", "{:.1f}", "model and schematic"),
    ("Model against transistors, width (%)", "20 or less", "lane", "model_width_error_pct", "{:.1f}", "model and schematic"),
    ("Receive energy (pJ/bit)", "0.8 or less at tt (stretch 0.6)", "lane", "energy_pj_per_bit", "{:.3f}", "schematic"),
    ("Pad to word latency at the worst slip, flight excluded (ns)", "7.5 or less", "lane", "latency_ns", "{:.2f}", "schematic and RTL"),
    ("Pad to beat launch, analog part of the latency (ns)", "", "lane", "latency_analog_ns", "{:.3f}", "schematic"),
    ("Beat launch to word, logic part at the worst slip (ns)", "", "lane", "latency_logic_ns", "{:.2f}", "RTL on the model"),
    ("Worst time from a data change to the capture edge in rx_demux, setup not taken off (ps)", "", "lane", "retiming_data_to_edge_ps", "{:.1f}", "schematic"),
    ("Worst time from the capture edge to the next data change in rx_demux, hold not taken off (ps)", "", "lane", "retiming_edge_to_data_ps", "{:.1f}", "schematic"),
    ("D0 to D180 clock skew (ps)", "", "lane", "skew_d0_d180_ps", "{:.2f}", "schematic"),
    ("Interpolator code found by the logic", "", "lane", "pi_code", "{:.0f}", "RTL on the model"),
    ("D0 trim code found by the logic", "", "lane", "logic_trim_d0", "{:.0f}", "RTL on the model"),
    ("E90 trim code found by the logic", "", "lane", "logic_trim_e90", "{:.0f}", "RTL on the model"),
    ("D180 trim code found by the logic", "", "lane", "logic_trim_d180", "{:.0f}", "RTL on the model"),
    ("E270 trim code found by the logic", "", "lane", "logic_trim_e270", "{:.0f}", "RTL on the model"),
    ("Words from reset to frame lock on the model", "", "lane", "logic_frame_lock_word", "{:.0f}", "RTL on the model"),
    ("Interpolator code at the model's eye centre", "", "lane", "model_code", "{:.0f}", "model"),
    ("D0 clock pin from the transistor eye centre, positive late (UI)", "", "lane", "sampling_d0_pin_ui", "{:.3f}", "schematic"),
    ("D0 decision from the transistor eye centre, positive late (UI)", "", "lane", "sampling_d0_ui", "{:.3f}", "schematic"),
    ("D180 decision from the transistor eye centre, positive late (UI)", "", "lane", "sampling_d180_ui", "{:.3f}", "schematic"),
    ("Model's D0 decision from its eye centre, same code and runs (UI)", "", "lane", "model_lock_d0_ui", "{:.3f}", "model"),
    ("Model against transistors, decision point, the worse of D0 and D180 (UI)", "0.02 or less (design target)", "lane", "centring_difference_ui", "{:.3f}", "model and schematic"),
    ("Channel flight to the pads (UI)", "", "lane", "flight_ui", "{:.0f}", "schematic"),
]
BLOCKS = [
    ("Interpolator largest step (ps)", "4 or less", "pi", "step_max_ps", "{:.2f}", "pi, schematic"),
    ("Interpolator INL (deg)", "15 or less", "pi", "inl_deg", "{:.2f}", "pi, schematic"),
    ("Interpolator duty cycle, lowest (share of the period)", "0.45 (design target)", "pi", "duty_min", "{:.3f}", "pi, schematic"),
    ("Data to edge error with mismatch, \|mean\| + 3 sigma with the code part (ps)", "4 (design target)", "model", "data_edge_error_ps", "{:.2f}", "model's block simulations, schematic, 16 seeds"),
    ("Data to edge error with sigma at its 95% upper bound (ps)", "", "model", "data_edge_error_sigma_bound_ps", "{:.2f}", "model's block simulations, schematic, 16 seeds"),
    ("Mismatch sigma of the late side at its worst code (ps)", "", "model", "data_edge_late_sigma_ps", "{:.2f}", "model's block simulations, schematic, 16 seeds"),
    ("Mismatch sigma of the early side at its worst code (ps)", "", "model", "data_edge_early_sigma_ps", "{:.2f}", "model's block simulations, schematic, 16 seeds"),
    ("Interpolator edges lost under skewed code changes", "0 (project row)", "pi_glitch", "lost_edges", "{:.0f}", "pi_glitch deck, schematic"),
    ("Residual sampler offset, worst of seeds, samplers and temperatures (mV)", "12 or less", "sampler", "offset_residual_mv", "{:.2f}", "sampler, schematic"),
    ("Residual at the trim temperature alone (mV)", "4 (design target)", "sampler", "offset_residual_trim_temp_mv", "{:.2f}", "sampler, schematic"),
    ("Seeds", "16 or more", "sampler", "seeds", "{:.0f}", "sampler"),
    ("One-fin pair sigma from the draws (mV)", "15 or more", "sampler", "pair_sigma_mv", "{:.3f}", "sampler"),
    ("Raw offset sigma before trim (mV)", "", "sampler", "raw_offset_sigma_mv", "{:.2f}", "sampler, schematic"),
    ("Sampler trim range, the smaller of the two full scales (mV)", "40 (design target)", "model", "trim_range_mv", "{:.1f}", "model's block simulations, eight trim codes, schematic"),
    ("Sampler trim mean step (mV)", "", "model", "trim_mean_step_mv", "{:.2f}", "model's block simulations, schematic"),
    ("Retiming setup slack with the code moving (ps)", "10 or more (project row)", "retiming", "setup_slack_ps", "{:.1f}", "retiming, schematic"),
    ("Retiming hold slack with the code moving (ps)", "10 or more (project row)", "retiming", "hold_slack_ps", "{:.1f}", "retiming, schematic"),
    ("Timing margin at 1e-12, 300 ppm (UI)", "0.15 or more", "model", "timing_margin_ui", "{:.3f}", "model"),
    ("Timing margin with sigma at its 95% upper bound (UI)", "", "model", "timing_margin_sigma_bound_ui", "{:.3f}", "model"),
    ("Eye width at 1e-12, 12 mV threshold offset (UI)", "", "model", "eye_width_ui", "{:.3f}", "model"),
    ("Eye height at 1e-12 (mV)", "", "model", "eye_height_mv", "{:.0f}", "model"),
    ("CDR wander at +-300 ppm at every period, peak to peak (UI)", "", "model", "wander_pp_ui", "{:.3f}", "RTL on the model"),
    ("CDR lock drops after frame lock, both signs of 300 ppm", "0", "model", "lock_drops", "{:.0f}", "RTL on the model"),
    ("Words run after frame lock, the fewer of the two signs", "20000 or more", "model", "lock_words", "{:.0f}", "RTL on the model"),
    ("CDR wander of the behavioural loop, for comparison (UI)", "", "model", "behavioural_wander_pp_ui", "{:.3f}", "model"),
    ("Noise, buffer and sampler (mV rms)", "", "model", "noise_rms_mv", "{:.2f}", "model from .noise and S-curve"),
    ("Block simulations of the model (CPU-s)", "", "model", "block_cpu_s", "{:.0f}", "model bench"),
    ("Model eye height at the sampler input at 1e-12 (mVppd)", "50 or more (project row)", "eye", "eye_height_mv", "{:.0f}", "model, eye bench"),
    ("Model eye width at the sampler input at 1e-12, 12 mV threshold offset (UI)", "", "eye", "eye_width_ui", "{:.3f}", "model, eye bench"),
]
LOGIC = [
    ("Logic bench cases failed", "0", "logic", "failures", "{:.0f}", "RTL in Icarus on the model"),
    ("Logic bench cases run", "8 or more", "logic", "cases", "{:.0f}", "RTL in Icarus on the model"),
    ("Output bits unknown after reset", "0", "reset", "unknown_bits", "{:.0f}", "RTL in Icarus"),
    ("Output bits checked after reset", "24 or more", "reset", "checked_bits", "{:.0f}", "RTL in Icarus"),
    ("Logic part of the latency at the worst slip (ns)", "", "logic", "latency_logic_ns", "{:.2f}", "RTL in Icarus on the model"),
    ("Words to frame lock at 0 ppm", "", "logic", "lock_word_0ppm", "{:.0f}", "RTL in Icarus on the model"),
    ("Words to frame lock at +300 ppm", "", "logic", "lock_word_p300ppm", "{:.0f}", "RTL in Icarus on the model"),
    ("Words to frame lock at -300 ppm", "", "logic", "lock_word_m300ppm", "{:.0f}", "RTL in Icarus on the model"),
    ("Largest trim residual of the 64 random offsets (mV)", "", "logic", "offset_residual_max_mv", "{:.2f}", "RTL in Icarus on the model"),
]
TIMED = ["lane", "model", "eye", "pi", "sampler", "retiming", "pi_glitch"]
ONE_CORNER = ["logic", "reset", "flow"]


class ResultsError(RuntimeError):
    pass


def bench_log(spec, bench, corner):
    folder = Path(spec) / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).exists():
            return folder / name
    return None


def figures(spec, bench, corner):
    """Figures printed as 'name = number' in a bench's log at a corner, or None."""
    log = bench_log(spec, bench, corner)
    if log is None:
        return None
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def cell(spec, bench, corner, name, fmt):
    values = figures(spec, bench, corner)
    if values is None:
        return "not run"
    if name not in values:
        return "stopped"
    return fmt.format(values[name])


def table(spec, rows, head="Source"):
    lines = [f"| Figure | Limit | {' | '.join(CORNERS)} | {head} |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for label, limit, bench, name, fmt, source in rows:
        cells = [cell(spec, bench, corner, name, fmt) for corner in CORNERS]
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def cpu_minutes(spec, bench, corner):
    """CPU-minutes that a bench printed as cpu_s at a corner."""
    values = figures(spec, bench, corner)
    if values is None:
        return "not run"
    if "cpu_s" not in values:
        return "no cpu_s"
    return f"{values['cpu_s'] / 60:.1f}"


def minutes(spec, bench, corner):
    """Minutes from a bench's command line being written to its log's last write."""
    log = bench_log(spec, bench, corner)
    if log is None or not Path(f"{log}.cmd").exists():
        return "not run"
    return f"{(log.stat().st_mtime - Path(f'{log}.cmd').stat().st_mtime) / 60:.0f}"


def one_corner_table(spec, rows, corner="tt"):
    lines = ["| Figure | Limit | Value | Source |", "|---|---|---|---|"]
    for label, limit, bench, name, fmt, source in rows:
        lines.append(f"| {label} | {limit} | {cell(spec, bench, corner, name, fmt)} | {source} |")
    return "\n".join(lines)


def time_table(spec):
    """CPU-minutes of each bench at each corner, then its minutes from start to end."""
    lines = [f"| Bench | {' | '.join(CORNERS)} | Minutes from start to end |",
             "|---|" + "---|" * len(CORNERS) + "---|"]
    for bench in TIMED:
        spans = " / ".join(minutes(spec, bench, corner) for corner in CORNERS)
        lines.append(f"| {bench} | " + " | ".join(cpu_minutes(spec, bench, corner) for corner in CORNERS)
                     + f" | {spans} |")
    for bench in ONE_CORNER:
        cells = [cpu_minutes(spec, bench, "tt")] + [""] * (len(CORNERS) - 1)
        lines.append(f"| {bench} (runs once) | " + " | ".join(cells) + f" | {minutes(spec, bench, 'tt')} |")
    return "\n".join(lines)


def tables(spec):
    if not Path(spec).is_dir():
        raise ResultsError(f"no signoff run in {spec}")
    channel = figures(spec, "channel", "tt")
    if not channel or "loss_db" not in channel:
        raise ResultsError("the run has no channel loss at tt")
    return {"lane": table(spec, LANE),
            "blocks": table(spec, BLOCKS, "Bench, source"),
            "logic": one_corner_table(spec, LOGIC),
            "time": time_table(spec),
            "channel": "\n".join(["| Figure | Limit | tt | Bench |", "|---|---|---|---|",
                                   f"| Channel differential loss at 8 GHz, pads excluded (dB) | "
                                   f"7.9 to 8.1 | {channel['loss_db']:.3f} | channel deck |"])}


def replaced(text, generated):
    """README text with each generated block replaced."""
    found = re.findall(r"<!-- generated: (\w+) -->", text)
    if sorted(found) != sorted(generated) or len(set(found)) != len(found):
        raise ResultsError(f"markers {found} do not match the tables {sorted(generated)}")
    for name, body in generated.items():
        pattern = re.compile(rf"(<!-- generated: {name} -->\n).*?(<!-- end generated -->)", re.DOTALL)
        if not pattern.search(text):
            raise ResultsError(f"no end marker after the {name} marker")
        text = pattern.sub(lambda match: match.group(1) + body + "\n" + match.group(2), text, count=1)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="?", default=str(ROOT / "build" / "signoff" / "rx" / "spec"))
    parser.add_argument("--write", help="README to rewrite between its markers")
    args = parser.parse_args(argv)
    emit(tables(args.spec), args.write, replaced)
    return 0


def emit(generated, target, replace):
    """Write the tables into target between its markers, or print them."""
    if target:
        path = Path(target)
        path.write_text(replace(path.read_text(), generated))
    else:
        for name, body in generated.items():
            print(f"{name}:\n{body}\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResultsError as error:
        print(f"readme results: {error}", file=sys.stderr)
        sys.exit(1)
