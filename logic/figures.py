# ------------------------------------------------------------------
# figures.py   figures of the logic bench and the flow reports
# ------------------------------------------------------------------
import json
import re


class InputError(Exception):
    pass


# Slack beyond this is OpenSTA's mark of a corner with no constrained path
NO_PATH_NS = 1e6


def read_bench(text):
    """{failures, unknown_outputs} from the log of the Icarus bench.

    Each figure must be printed exactly once, and the bench's closing line
    must be there, so a run that stopped early is not read as clean."""
    figures = {}
    for name in ("failures", "unknown_outputs"):
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise InputError(f"{name} printed {len(found)} times in the bench log")
        try:
            figures[name] = int(found[0])
        except ValueError:
            raise InputError(f"{name} = {found[0]} is not a count") from None
        if figures[name] < 0:
            raise InputError(f"{name} = {found[0]} is negative")
    if not re.search(r"(?m)^bench done\s*$", text):
        raise InputError("the bench log has no closing line")
    return figures


def read_slack(text, corners=("slow", "fast")):
    """{corner: worst of setup and hold slack in ns} from gastack_slack.rpt."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("setup", "hold"):
            raise InputError(f"unread slack line: {line!r}")
        check, corner, value = fields
        try:
            value = float(value)
        except ValueError:
            raise InputError(f"unread slack value: {line!r}") from None
        if not abs(value) < NO_PATH_NS:
            raise InputError(f"no constrained {check} path at the {corner} corner")
        if (check, corner) in slack:
            raise InputError(f"{check} at the {corner} corner printed twice")
        slack[(check, corner)] = value
    worst = {}
    for corner in corners:
        for check in ("setup", "hold"):
            if (check, corner) not in slack:
                raise InputError(f"no {check} slack at the {corner} corner")
        worst[corner] = min(slack[("setup", corner)], slack[("hold", corner)])
    return worst


def read_check_setup(text):
    """Nothing, when OpenSTA's check_setup found no unconstrained pin, loop
    or missing clock; otherwise its first finding as an InputError."""
    findings = [line.strip() for line in text.splitlines() if line.strip()]
    if findings:
        raise InputError(f"the constraints leave timing unchecked: {findings[0]}")


def read_violations(drc_text, metrics_text):
    """Routing DRC violations, counted in the router's report and checked
    against the count in its metrics."""
    counted = len(re.findall(r"(?m)^\s*violation type:", drc_text))
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise InputError(f"unread route metrics: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or not isinstance(metrics.get(key), int):
        raise InputError(f"the route metrics hold no {key}")
    if metrics[key] != counted:
        raise InputError(f"{counted} violations in the report against {metrics[key]} in the metrics")
    return counted
