# ------------------------------------------------------------------
# test_logic_figures.py   figures of the logic bench and the flow
# ------------------------------------------------------------------
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, ROOT)
from logic.figures import (InputError, read_bench, read_check_setup,  # noqa: E402
                           read_slack, read_violations)

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def slack_lines(setup_slow, hold_slow, setup_fast, hold_fast):
    return (f"setup slow {setup_slow}\nhold  slow {hold_slow}\n"
            f"setup fast {setup_fast}\nhold  fast {hold_fast}\n")


class Bench(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(read_bench(case("logic_bench.log")), {"failures": 3, "unknown_outputs": 1})

    def test_stopped_run(self):
        text = case("logic_bench.log").replace("bench done\n", "")
        with self.assertRaises(InputError):
            read_bench(text)

    def test_missing_or_repeated_figure(self):
        text = case("logic_bench.log")
        with self.assertRaises(InputError):
            read_bench(text.replace("unknown_outputs = 1\n", ""))
        with self.assertRaises(InputError):
            read_bench(text + "failures = 0\n")

    def test_garbled_count(self):
        with self.assertRaises(InputError):
            read_bench(case("logic_bench.log").replace("failures = 3", "failures = 3.5"))
        with self.assertRaises(InputError):
            read_bench(case("logic_bench.log").replace("failures = 3", "failures = -3"))


class Slack(unittest.TestCase):

    def test_known_answer(self):
        worst = read_slack(case("flow_slack.rpt"))
        self.assertAlmostEqual(worst["slow"], 0.6103, places=6)
        self.assertAlmostEqual(worst["fast"], -0.1494, places=6)

    def test_worst_of_setup_and_hold_either_way(self):
        self.assertAlmostEqual(read_slack(slack_lines(0.4, 2.5, 9.0, 3.0))["slow"], 0.4)
        self.assertAlmostEqual(read_slack(slack_lines(2.5, 0.4, 3.0, 9.0))["slow"], 0.4)
        self.assertAlmostEqual(read_slack(slack_lines(9.0, 9.0, 0.3, 1.2))["fast"], 0.3)
        self.assertAlmostEqual(read_slack(slack_lines(9.0, 9.0, 1.2, 0.3))["fast"], 0.3)

    def test_corners_kept_apart(self):
        worst = read_slack(slack_lines(5.0, 1.0, 6.0, 2.0))
        self.assertEqual((worst["slow"], worst["fast"]), (1.0, 2.0))

    def test_missing_line(self):
        text = "\n".join(case("flow_slack.rpt").splitlines()[:3])
        with self.assertRaises(InputError):
            read_slack(text)

    def test_garbled_or_unconstrained(self):
        for value in ("INF", "nan", "1e30", "-1e30", "0.5ns"):
            with self.subTest(value=value), self.assertRaises(InputError):
                read_slack(slack_lines(1.0, value, 1.0, 1.0))
        with self.assertRaises(InputError):
            read_slack(case("flow_slack.rpt") + "worst slack max 7.93\n")
        with self.assertRaises(InputError):
            read_slack(case("flow_slack.rpt") + "hold fast 0.2\n")


class Route(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(read_violations(case("flow_route_drc.rpt"), case("flow_route.json")), 2)

    def test_clean_route(self):
        clean = case("flow_route.json").replace('"detailedroute__route__drc_errors": 2',
                                                '"detailedroute__route__drc_errors": 0')
        self.assertEqual(read_violations("", clean), 0)

    def test_report_against_metrics(self):
        with self.assertRaises(InputError):
            read_violations("", case("flow_route.json"))

    def test_garbled_metrics(self):
        with self.assertRaises(InputError):
            read_violations(case("flow_route_drc.rpt"), "{")
        with self.assertRaises(InputError):
            read_violations(case("flow_route_drc.rpt"), '{"detailedroute__route__wirelength": 1385}')


class CheckSetup(unittest.TestCase):

    def test_clean(self):
        self.assertIsNone(read_check_setup("\n"))

    def test_unconstrained(self):
        with self.assertRaises(InputError):
            read_check_setup("Warning: There are 4 unconstrained endpoints.\n  _81_/D\n")


class Runners(unittest.TestCase):

    def run_script(self, script, **changes):
        environment = dict(os.environ, **changes)
        environment.pop("SIGNOFF_DIR", None)
        return subprocess.run([sys.executable, os.path.join(ROOT, script)], env=environment,
                              capture_output=True, text=True, timeout=120)

    def test_flow_without_its_scripts(self):
        done = self.run_script("logic/flow/run.py", FLOW_HOME="/nonexistent/flow")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("slack_slow_ns", done.stdout)

    def test_bench_without_the_kit_models(self):
        done = self.run_script("logic/bench/run.py", PDK_ROOT="/nonexistent/nokit")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("failures", done.stdout)


if __name__ == "__main__":
    unittest.main()
