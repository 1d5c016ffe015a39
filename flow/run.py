"""ARCLO search logic through the stock flow"""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
from figures import FlowError  # noqa: E402

WORK_HOME = Path("build/flow")
CONFIG = "flow/config.mk"
# allow rounding only
AGREEMENT_NS = 0.005


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def make_command(*targets):
    return ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK_HOME}", *targets]


def run_logged(command, log, environment=None):
    """Run a command with its output in log; a non-zero exit fails."""
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}")


def flow_variables(names):
    """Values of the flow's make variables, read through its print- targets."""
    result = subprocess.run(make_command(*[f"print-{name}" for name in names]),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"make print- exited {result.returncode}: {result.stderr.strip()[-300:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no {name}")
    return values


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    start = time.monotonic()

    # start from an empty work area
    # make compares only file dates, so a changed config.mk or SDC would not rebuild.
    shutil.rmtree(WORK_HOME, ignore_errors=True)
    WORK_HOME.mkdir(parents=True)

    # run the flow
    progress(f"synthesis to finish, output in {WORK_HOME}/flow.log")
    run_logged(make_command(), WORK_HOME / "flow.log")
    progress(f"flow done in {time.monotonic() - start:.0f} s")

    # find the flow's folders
    variables = flow_variables(["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR",
                                "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    logs = Path(variables["LOG_DIR"])
    reports = Path(variables["REPORTS_DIR"])

    # time each corner
    progress("timing slow and fast with OpenSTA")
    environment = dict(os.environ, RESULTS=variables["RESULTS_DIR"],
                       SLOW_LIB_FILE=variables["SLOW_LIB_FILES"],
                       FAST_LIB_FILE=variables["FAST_LIB_FILES"])
    slack_log = WORK_HOME / "slack.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", "flow/slack.tcl"],
               slack_log, environment)
    slack_text = figures.read_text(slack_log)
    slack = figures.read_corner_slack(slack_text, slack_log)
    setup_corner, setup = figures.worst_slack(slack, "setup")
    hold_corner, hold = figures.worst_slack(slack, "hold")

    # cross-check the flow's report
    report_json = logs / "6_report.json"
    reported = figures.flow_slack(report_json)
    progress(f"setup {setup:.4f} ns at {setup_corner}, the flow's report {reported['setup']:.4f} ns")
    progress(f"hold {hold:.4f} ns at {hold_corner}, the flow's report {reported['hold']:.4f} ns")
    figures.check_agreement(setup, reported["setup"], AGREEMENT_NS, "setup slack")
    figures.check_agreement(hold, reported["hold"], AGREEMENT_NS, "hold slack")

    # count violations
    violations = figures.route_violations(logs / "5_2_route.json", logs / "5_2_route.log")

    # read area and power
    cells = figures.logic_cells(report_json)
    power = figures.read_power(reports / "6_finish.rpt")
    activity = figures.read_activity(slack_text, slack_log)

    # write the summary
    lines = [
        "ARCLO search logic (arclo_cal) after the stock OpenROAD flow, sky130hd",
        f"violations = {violations['total']}",
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"cell_area_um2 = {cells['area_um2']:.1f}",
        f"cells = {cells['cells']}",
        f"power_slow_uw = {power['slow'] * 1e6:.1f}",
        f"power_fast_uw = {power['fast'] * 1e6:.1f}",
        "",
        f"Violations are {violations['drc']} routing DRC errors, {violations['antenna_nets']} antenna"
        f" nets and {violations['antenna_pins']} antenna pins after detailed routing.",
        f"Slack is the worst of the two corners with a 5% derate: setup at {setup_corner}"
        f" ({slack[('slow', 'setup')]:.4f} slow, {slack[('fast', 'setup')]:.4f} fast),"
        f" hold at {hold_corner} ({slack[('slow', 'hold')]:.4f} slow,"
        f" {slack[('fast', 'hold')]:.4f} fast).",
        "Cells and area leave out fill and tap cells; they include the clock tree and the"
        " flow's pin buffers.",
        "Power is the flow's report_power at the slow corner (ss, 100 C, 1.60 V) and the fast"
        f" corner (ff, -40 C, 1.95 V), with the clock at {1e3 / activity['period_ns']:.4g} MHz and"
        f" OpenSTA's default activity: every input toggles {activity['per_cycle']:.3g} times a"
        f" clock cycle ({activity['per_second']:.3g} a second) with duty {activity['duty']:.3g}"
        f" (origin {activity['origin']}), propagated through the logic.",
    ]
    (WORK_HOME / "summary.txt").write_text("\n".join(lines) + "\n")
    progress(f"summary in {WORK_HOME}/summary.txt, {time.monotonic() - start:.0f} s in all")
    print("\n".join(lines[1:8]))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        progress(f"failed: {error}")
        sys.exit(1)
