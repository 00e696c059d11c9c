#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import retiming as demux_bench  # noqa: E402
from benches.lib import flow_reports, input_timing, retiming, spice  # noqa: E402

ROOT = spice.ROOT
# The flow's own demux runs keep the normal priority that its OpenROAD steps have, and take
# no slot, because the routed flow waits on them
spice.NICENESS = 0
spice.USE_SLOTS = False
FLOW_FILES = ROOT / "benches" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
THREADS = 4
DESIGN = "rx_logic"

# Demux corners: the later arrival of the two slow ones, and the fast one
SLOW_CORNERS = ("ss_hot", "ss_cold")
FAST_CORNERS = ("ff_cold",)

# Logic pins as the flow loads them, from the kit's NLDM Liberty, the larger of SS and FF.
# Every data and edge input drives the port buffer that the flow puts there, BUFx2's A
# (0.51 fF at SS, 0.58 fF at FF); clk_beat drives the root buffer of the tree, BUFx16f's A
# (2.18 fF at SS, 2.60 fF at FF).
DATA_PIN_FF = 0.58
CLOCK_PIN_FF = 2.60

BEAT = input_timing.BEAT
PATTERN_SEED = "input_timing"
# The first two beats after the operating point carry the start-up state of the capture flops
SETTLE = 2 * BEAT
BEATS = 8

BITS = [f"data{index}" for index in range(8)] + [f"edge{index}" for index in range(8)]
CORNER_LIBS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# Constraints as they stand once the clock tree is built, in a session with one corner's
# libraries, where clk_word is forwarded as a clock on its port
TREE_BUILT = "set ::clock_tree_built 1\nset ::single_corner 1"


class FlowError(RuntimeError):
    pass


# DEMUX TO LOGIC

def pin_lines():
    lines = ["* LOGIC INPUT PINS, THE FLOW'S LIBERTY LOADS"]
    for name in BITS:
        lines.append(f"Cpin_{name} {name} 0 {{{DATA_PIN_FF}e-15*cap_spread}}")
    lines.append(f"Cpin_clk_beat clk_beat 0 {{{CLOCK_PIN_FF}e-15*cap_spread}}")
    return lines


def demux_timing(corner, workdir):
    """Input delays at the logic's pins from one transistor run of rx_demux and its routes."""
    header = spice.header_text(corner)
    netlist = spice.netlist_text()
    vdd = retiming.corner_vdd(header)
    start, _ = demux_bench.code_schedule()

    # clock phases and buffer common mode
    steady = {phase: [(0.0, 1)] for phase in retiming.PHASES}
    vectors = [f"ck_{phase}" for phase in retiming.PHASES] + ["idle_out_p", "idle_out_n"]
    deck = demux_bench.deck_text(header, netlist, "* flow input timing, clock phases", steady,
                                 "0.515", start, [], demux_bench.PRE_RUN, vectors,
                                 demux_bench.buffer_lines(), pins=pin_lines())
    spice.run(deck, workdir / "phases", "phases")
    columns = retiming.read_table(workdir / "phases" / "waves.txt", vectors)
    phases = demux_bench.clock_phases(columns["time"], {phase: columns[f"ck_{phase}"]
                                                        for phase in retiming.PHASES}, vdd)
    common = (columns["idle_out_p"][-1] + columns["idle_out_n"][-1]) / 2

    # data and edges at the pins
    stop = SETTLE + BEATS * BEAT
    count = int(stop / demux_bench.PERIOD) + 2
    inputs = {phase: demux_bench.input_pwl(demux_bench.stream_pattern(phase, count, PATTERN_SEED),
                                           phases[phase]) for phase in retiming.PHASES}
    vectors = BITS + ["clk_beat"]
    deck = demux_bench.deck_text(header, netlist, "* flow input timing, demux to the logic's pins",
                                 inputs, f"{common:.5f}", start, [], stop, vectors, pins=pin_lines())
    spice.run(deck, workdir / "pins", "pins")
    columns = retiming.read_table(workdir / "pins" / "waves.txt", vectors)
    return input_timing.input_delays(columns["time"], columns["clk_beat"],
                                     {name: columns[name] for name in BITS}, vdd, after=SETTLE)


# FLOW

def make_command(run, *targets):
    return ["make", "--no-print-directory", "-C", str(FLOW_HOME),
            f"DESIGN_CONFIG={run / 'config.mk'}", f"WORK_HOME={run / 'orfs'}",
            f"NUM_CORES={THREADS}", *targets]


def flow_environment(run):
    return dict(os.environ, FLOW_RUN=str(run), PROJECT_ROOT=str(ROOT))


def write_flow_files(run, delays):
    shutil.copy(FLOW_FILES / "config.mk", run / "config.mk")
    shutil.copy(FLOW_FILES / "synth.sdc", run / "synth.sdc")
    fields = {"INPUT_MAX_PS": f"{delays['max'][0] * 1e12:.1f}",
              "INPUT_MIN_PS": f"{delays['min'][0] * 1e12:.1f}",
              "INPUT_SLEW_PS": f"{delays['slew'] * 1e12:.1f}",
              "CLOCK_SLEW_PS": f"{delays['clock_slew'] * 1e12:.1f}"}
    text = flow_reports.fill_template((FLOW_FILES / "constraint.sdc").read_text(), fields)
    (run / "constraint.sdc").write_text(text)


def run_flow(run, target, log_name):
    with open(run / log_name, "w") as log:
        result = subprocess.run(make_command(run, target), env=flow_environment(run),
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with code {result.returncode}; see {run / log_name}")


def check_constraints(run):
    """Ports without an input or output delay and endpoints without a timing check on the
    synthesised netlist, from OpenSTA's check_setup, by kind."""
    results = run / "orfs" / "results" / "asap7" / DESIGN / "base"
    reads = "\n".join(f"read_liberty {path}" for path in flow_variable(run, CORNER_LIBS["slow"]))
    script = run / "check_constraints.tcl"
    script.write_text(f"""{reads}
read_db {results / '1_synth.odb'}
{TREE_BUILT}
read_sdc {run / 'constraint.sdc'}
check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints
foreach clock [all_clocks] {{
    foreach source [get_property $clock sources] {{
        puts "clock_source [get_property $clock name] [get_full_name $source]"
    }}
}}
puts "check done"
""")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=run)
    text = result.stdout + result.stderr
    (run / "check_constraints.log").write_text(text)
    if result.returncode != 0:
        raise FlowError("the constraint check failed; see check_constraints.log")
    left = flow_reports.unconstrained_ports(text)
    count = flow_reports.unconstrained_count(left)
    print(f"unconstrained = {count}", flush=True)
    unmatched = flow_reports.unmatched_names(text)
    if unmatched:
        raise FlowError("the constraints name what the netlist lacks: " + ", ".join(
            f"{kind} {name}" for kind, name in unmatched))
    if count:
        print("flow: unconstrained before placement, so the flow stops here: " + "; ".join(
            f"{kind} {', '.join(names)}" for kind, names in sorted(left.items())), file=sys.stderr)
    return count


def flow_variable(run, name):
    result = subprocess.run(make_command(run, f"print-{name}"), env=flow_environment(run),
                            capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match or not match.group(1).split():
        raise FlowError(f"the flow gives no {name}")
    return match.group(1).split()


def report_script(results, libraries, corner, run):
    reads = "\n".join(f"read_liberty {path}" for path in libraries)
    return f"""{reads}
read_db {results / '6_final.odb'}
read_spef {results / '6_final.spef'}
{TREE_BUILT}
read_sdc {run / 'constraint.sdc'}
# the SDC's loads take effect on annotated nets only once the parasitics are read again
read_spef {results / '6_final.spef'}
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach clock {{clk_beat clk_word}} {{
    puts "flow_period $clock [get_property [get_clocks $clock] period]"
}}
foreach kind {{max min}} {{
    set worst [find_timing_paths -from [get_ports {{data[*] edges[*]}}] -path_delay $kind \
                   -sort_by_slack -group_path_count 1]
    puts "flow_input_slack $kind [get_property [lindex $worst 0] slack]"
}}
set cells 0
foreach inst [[ord::get_db_block] getInsts] {{
    set master [$inst getMaster]
    if {{[$master getType] eq "CORE" && ![$master isFiller]}} {{ incr cells }}
}}
puts "flow_cells $cells"
report_design_area
# inputs toggle at OpenSTA's default activity of 0.1 a clock, registers as propagated
report_power
write_sdc -no_timestamp {run / f'timed_{corner}.sdc'}
report_checks -path_delay max -group_path_count 5 -digits 2 > {run / f'setup_{corner}.rpt'}
foreach path [find_timing_paths -path_delay max -group_path_count 5000 -endpoint_path_count 1 -slack_max 0] {{
    puts "flow_failing [get_full_name [get_property $path endpoint]] [get_property $path slack]"
}}
report_checks -path_delay min -group_path_count 5 -digits 2 > {run / f'hold_{corner}.rpt'}
"""


def corner_timing(run, results, corner):
    """Periods, slacks and derate with one corner's Liberty loaded, on the final database."""
    libraries = flow_variable(run, CORNER_LIBS[corner])
    script = run / f"report_{corner}.tcl"
    script.write_text(report_script(results, libraries, corner, run))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS),
                             "-exit", str(script)], capture_output=True, text=True, cwd=run)
    text = result.stdout + result.stderr
    (run / f"report_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"the timing report at the {corner} corner failed; see report_{corner}.log")
    figures = flow_reports.timing(text)
    figures["power_w"] = flow_reports.total_power_w(text)
    scale = flow_reports.time_unit_ps(text)
    figures["failing"] = [(block, count, worst * scale) for block, count, worst
                          in flow_reports.failing_blocks(text, "flow_failing")]
    figures["derate_pct"] = flow_reports.derate_pct((run / f"timed_{corner}.sdc").read_text())
    return figures


def head_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def read_text(path):
    return path.read_text() if path.exists() else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--from-run", type=Path, help="read back a finished run's figures")
    parser.add_argument("--synth-only", nargs=4, type=float, metavar=("MAX", "MIN", "SLEW", "CLOCK_SLEW"),
                        help="synthesis and a timing report at the slow library alone, with these input "
                             "delays and transitions in ps in place of the demux runs (for RTL work)")
    parser.add_argument("--given-delays", nargs=4, type=float, metavar=("MAX", "MIN", "SLEW", "CLOCK_SLEW"),
                        help="the whole flow with these input delays and transitions in ps in place of "
                             "the demux runs (for trials of the flow's settings)")
    args = parser.parse_args()
    if args.from_run:
        read_back(args.from_run.resolve())
        return
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    run.mkdir(parents=True, exist_ok=True)
    if args.synth_only:
        synth_only(run, *(value * 1e-12 for value in args.synth_only))
        return
    for stale in ("orfs", "demux"):
        shutil.rmtree(run / stale, ignore_errors=True)
    if args.given_delays:
        delay_max, delay_min, slew, clock_slew = (value * 1e-12 for value in args.given_delays)
        place_and_route(run, {"max": (delay_max,), "min": (delay_min,), "slew": slew,
                              "clock_slew": clock_slew})
        return

    # INPUT DELAYS FROM THE DEMUX
    corners = SLOW_CORNERS + FAST_CORNERS
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        jobs = {corner: pool.submit(demux_timing, corner, run / "demux" / corner)
                for corner in corners}
        measured = {corner: job.result() for corner, job in jobs.items()}
    for corner in corners:
        found = measured[corner]
        print(f"input_delay_min_{corner}_ps = {found['min'][0] * 1e12:.2f}")
        print(f"input_delay_max_{corner}_ps = {found['max'][0] * 1e12:.2f}")
        print(f"input_changes_{corner} = {found['changes']}")
        print(f"input {corner}: earliest {found['min'][1]} {found['min'][2]}, "
              f"latest {found['max'][1]} {found['max'][2]}", file=sys.stderr)
    delays = input_timing.combine({corner: measured[corner] for corner in SLOW_CORNERS},
                                  {corner: measured[corner] for corner in FAST_CORNERS})
    print(f"input_delay_min_ps = {delays['min'][0] * 1e12:.2f}")
    print(f"input_delay_max_ps = {delays['max'][0] * 1e12:.2f}")
    print(f"input_slew_ps = {delays['slew'] * 1e12:.2f}")
    print(f"clock_slew_ps = {delays['clock_slew'] * 1e12:.2f}")
    demux_cpu = spice.children_cpu_s()
    place_and_route(run, delays, demux_cpu)


def place_and_route(run, delays, demux_cpu=None):
    """Synthesis, the constraint check, then on to the routed layout and its read-back."""
    write_flow_files(run, delays)
    run_flow(run, "synth", "synth.log")
    # A constraint slip ends the bench after its count, which fails the unconstrained row,
    # and leaves every other flow figure unprinted
    if check_constraints(run):
        return
    run_flow(run, "finish", "flow.log")
    if demux_cpu is not None:
        print(f"demux_cpu_s = {demux_cpu:.1f}")
    read_back(run, delays)


def synth_only(run, delay_max, delay_min, slew, clock_slew):
    """Setup slack of the synthesised netlist at the slow library with ideal clocks, the
    worst paths of each clock written to synth_setup.rpt; a quick read while the RTL changes."""
    shutil.rmtree(run / "orfs", ignore_errors=True)
    write_flow_files(run, {"max": (delay_max,), "min": (delay_min,), "slew": slew, "clock_slew": clock_slew})
    run_flow(run, "synth", "synth.log")
    if check_constraints(run):
        return
    results = run / "orfs" / "results" / "asap7" / DESIGN / "base"
    reads = "\n".join(f"read_liberty {path}" for path in flow_variable(run, CORNER_LIBS["slow"]))
    script = run / "synth_timing.tcl"
    script.write_text(f"""{reads}
read_db {results / '1_synth.odb'}
read_sdc {run / 'constraint.sdc'}
# the synthesised netlist has unbuffered high-fanout nets, so repair them before timing
repair_design
report_units
report_worst_slack -max -digits 4
foreach clock {{clk_beat clk_word}} {{
    set worst [find_timing_paths -path_delay max -to [get_clocks $clock] -sort_by_slack -group_path_count 1]
    puts "synth_slack $clock [get_property [lindex $worst 0] slack]"
}}
report_tns -digits 1
foreach path [find_timing_paths -path_delay max -group_path_count 5000 -endpoint_path_count 1 -slack_max 0] {{
    puts "synth_failing [get_full_name [get_property $path endpoint]] [get_property $path slack]"
}}
report_checks -path_delay max -group_path_count 30 -endpoint_path_count 1 -sort_by_slack -digits 1 > {run / 'synth_setup.rpt'}
""")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=run)
    text = result.stdout + result.stderr
    (run / "synth_timing.log").write_text(text)
    if result.returncode != 0:
        raise FlowError("the synthesis timing report failed; see synth_timing.log")
    print("\n".join(line for line in text.splitlines()
                    if line.startswith(("worst slack", "synth_slack", "tns"))))
    for block, count, worst in flow_reports.failing_blocks(text, "synth_failing"):
        print(f"failing {block}: {count} endpoints, worst {worst:.1f} ps")


def read_back(run, delays=None):
    results = run / "orfs" / "results" / "asap7" / DESIGN / "base"
    reports = run / "orfs" / "reports" / "asap7" / DESIGN / "base"
    logs = run / "orfs" / "logs" / "asap7" / DESIGN / "base"
    timed = {corner: corner_timing(run, results, corner) for corner in CORNER_LIBS}
    violations = flow_reports.route_violations(read_text(reports / "5_route_drc.rpt"),
                                               read_text(logs / "5_2_route.log"))
    for corner, figures in timed.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    slow = timed["slow"]
    for corner, figures in timed.items():
        print(f"input_setup_slack_{corner}_ns = {figures['input_setup_slack_ns']:.4f}")
        print(f"input_hold_slack_{corner}_ns = {figures['input_hold_slack_ns']:.4f}")
    for corner, figures in timed.items():
        for block, count, worst in figures["failing"]:
            print(f"failing {corner} {block}: {count} endpoints, worst {worst:.1f} ps", file=sys.stderr)
    print(f"cells = {slow['cells']}")
    print(f"area_um2 = {slow['area_um2']:.1f}")
    print(f"power_slow_uw = {slow['power_w'] * 1e6:.1f}")
    print(f"power_fast_uw = {timed['fast']['power_w'] * 1e6:.1f}")
    print(f"cpu_s = {spice.children_cpu_s():.1f}")
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in timed.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in timed.values()):.4f}")
    print(f"route_violations = {violations}")
    for clock, figure in (("clk_beat", "beat_period_ns"), ("clk_word", "word_period_ns")):
        periods = [f["periods_ns"][clock] for f in timed.values()]
        print(f"{figure} = {max(periods):.4f}")
    print(f"derate_pct = {min(f['derate_pct'] for f in timed.values()):.2f}")
    if delays:
        record = {"commit": head_commit(), "input_delays_ps": {
                      "min": delays["min"][0] * 1e12, "max": delays["max"][0] * 1e12},
                  "timing": timed, "route_violations": violations}
        (run / "run.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, flow_reports.ReportError) as error:
        sys.exit(f"flow: {error}")
