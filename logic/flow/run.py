# ------------------------------------------------------------------
# run.py   the kit's OpenROAD flow on the controller
# ------------------------------------------------------------------
"""Usage: python3 logic/flow/run.py (signoff's flow bench, or make flow)

Slack is read after routing and extraction, the worse of setup and hold
at each Liberty corner, and violations from the detailed router's report,
counted again against its metrics. A negative slack or any violation
fails its row; a corner with no constrained path, a pin that check_setup
finds unconstrained, a missing report or a stopped flow fails the bench."""

import os
import resource
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from logic.figures import InputError, read_check_setup, read_slack, read_violations  # noqa: E402
from logic.netlist import check_cell  # noqa: E402

FLOW = os.path.join(ROOT, "logic", "flow")
NETLIST = os.path.join(ROOT, "build", "logic", "gastack_ctrl.v")
PLACE = os.path.join("sky130hd", "gastack_ctrl", "base")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"no report at {path}")
    with open(path, errors="replace") as stream:
        return stream.read()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.path.isfile(NETLIST):
        fail(f"no mapped netlist at {NETLIST} (make logic)")
    try:
        check_cell(ROOT)
    except InputError as error:
        fail(f"the placed netlist is not the cell's: {error}")

    # Work folder
    # Emptied first, because the flow's make would keep a stale result.
    work = os.path.abspath(os.path.join(os.environ["SIGNOFF_DIR"], "flow") if "SIGNOFF_DIR" in os.environ
                           else os.path.join(ROOT, "build", "flow"))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    with open(os.path.join(work, "flow.log"), "w") as log:
        status = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {used.ru_utime + used.ru_stime:.0f} s of processor time, log in {work}/flow.log",
          file=sys.stderr)
    if status != 0:
        fail(f"the flow stopped with status {status}, see {work}/flow.log")

    # Figures
    reports = os.path.join(work, "reports", PLACE)
    logs = os.path.join(work, "logs", PLACE)
    try:
        read_check_setup(read(os.path.join(reports, "gastack_check_setup.rpt")))
        slack = read_slack(read(os.path.join(reports, "gastack_slack.rpt")))
        violations = read_violations(read(os.path.join(reports, "5_route_drc.rpt")),
                                     read(os.path.join(logs, "5_2_route.json")))
    except InputError as error:
        fail(str(error))
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
