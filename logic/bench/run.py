# ------------------------------------------------------------------
# run.py   Icarus runs of the controller's testbench and reset test
# ------------------------------------------------------------------
"""Usage: python3 logic/bench/run.py (signoff's logic bench, or make logic-bench)

The testbench checks every sample of every case, RTL and mapped netlist:
a failure is both arms on, an output unlike the reference model, or an
unsafe state past the fourth clock of a random start. The reset test reads
the outputs from the sample after the sixth clock with PD high, and any X
or Z there counts as unknown. A run that does not compile, stops early or
prints no closing line fails the bench."""

import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from logic.figures import InputError, read_bench  # noqa: E402
from logic.netlist import check_cell  # noqa: E402

BENCH = os.path.join(ROOT, "logic", "bench")
RTL = [os.path.join(ROOT, "logic", "gastack_ctrl.sv")]
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
NETLIST = [os.path.join(ROOT, "build", "logic", "gastack_ctrl.v"),
           os.path.join(KIT, "primitives.v"), os.path.join(KIT, "sky130_fd_sc_hd.v")]
NETLIST_DEFINES = ["-DNETLIST", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]

# Each run: top, its own sources ahead of the design, the design and defines
RUNS = {
    "bench_rtl":     ("gastack_ctrl_bench", ["gastack_ctrl_model.sv", "gastack_ctrl_bench.sv"], RTL, []),
    "bench_netlist": ("gastack_ctrl_bench", ["gastack_ctrl_model.sv", "gastack_ctrl_bench.sv"], NETLIST,
                      NETLIST_DEFINES),
    "reset_rtl":     ("gastack_ctrl_reset", ["gastack_ctrl_reset.sv"], RTL, []),
    "reset_netlist": ("gastack_ctrl_reset", ["gastack_ctrl_reset.sv"], NETLIST, NETLIST_DEFINES),
}

SHOWN = 20


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, minutes=5):
    try:
        with open(log, "w") as stream:
            return subprocess.run(command, stdin=subprocess.DEVNULL, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes).returncode
    except subprocess.TimeoutExpired:
        fail(f"{' '.join(command)} ran past {minutes} minutes")


def main():
    for path in NETLIST:
        if not os.path.isfile(path):
            fail(f"no {path} (make logic)")
    try:
        check_cell(ROOT)
    except InputError as error:
        fail(f"the simulated netlist is not the cell's: {error}")
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic_bench")))
    os.makedirs(work, exist_ok=True)

    totals = {"failures": 0, "unknown_outputs": 0}
    for name, (top, sources, design, defines) in RUNS.items():
        image = os.path.join(work, f"{name}.vvp")
        log = os.path.join(work, f"{name}.log")
        if os.path.exists(image):
            os.remove(image)
        compile_log = os.path.join(work, f"{name}.compile.log")
        command = ["iverilog", "-g2012", *defines, "-s", top, "-o", image,
                   *[os.path.join(BENCH, source) for source in sources], *design]
        if run(command, compile_log) != 0 or not os.path.isfile(image):
            fail(f"{name} did not compile, see {compile_log}")
        if run(["vvp", "-n", image], log) != 0:
            fail(f"{name} stopped with an error, see {log}")

        with open(log, errors="replace") as stream:
            text = stream.read()
        try:
            figures = read_bench(text)
        except InputError as error:
            fail(f"{name}: {error}, see {log}")
        misses = [line for line in text.splitlines() if line.startswith("FAIL")]
        for line in misses[:SHOWN]:
            print(f"{name}: {line}", file=sys.stderr)
        print(f"{name}: {figures['failures']} failures, {figures['unknown_outputs']} unknown outputs",
              file=sys.stderr)
        for key in totals:
            totals[key] += figures[key]

    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")


if __name__ == "__main__":
    main()
