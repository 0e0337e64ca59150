# ------------------------------------------------------------------
# spice.py   ngspice batch runs for the command benches
# ------------------------------------------------------------------
import os
import re
import subprocess

from model.raw import InputError, read_raw


class SimulationError(Exception):
    pass


# ngspice prints these on a run that must not be trusted, some of them with
# a zero exit status.
FAILURES = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|singular matrix|"
                      r"source stepping failed|no such vector")


def simulate(folder, name, text, raw=True, minutes=10):
    """Run the deck TEXT as FOLDER/NAME.sp in batch on one thread.

    The deck's control block writes FOLDER/NAME.raw (as `write NAME.raw`)
    where RAW is set, and its values are returned. A non-zero exit, a
    failure line in the log, a time-out or a missing raw file raises
    SimulationError."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    result = os.path.join(folder, f"{name}.raw")
    with open(deck, "w") as stream:
        stream.write(text)
    if os.path.exists(result):
        os.remove(result)
    try:
        status = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                stderr=subprocess.STDOUT, timeout=60 * minutes).returncode
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    with open(log, errors="replace") as stream:
        printed = stream.read()
    failure = FAILURES.search(printed)
    if status != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {status}"
        raise SimulationError(f"{deck} failed ({reason}), see {log}")
    if not raw:
        return printed
    try:
        return read_raw(result)
    except InputError as error:
        raise SimulationError(str(error)) from None
