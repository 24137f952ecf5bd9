import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from flow_measure import (antenna_violations, derate_pct, design_extras,  # noqa: E402
                          drc_report_count, route_violations, setup_warnings,
                          worst_slack)

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


class WorstSlack(unittest.TestCase):
    def test_known_answer(self):
        report = case("flow_sta_report.txt")
        self.assertAlmostEqual(worst_slack(report, "max"), 9.7174, places=6)
        self.assertAlmostEqual(worst_slack(report, "min"), 0.3719, places=6)

    def test_worst_in_both_orders(self):
        report = case("flow_sta_reversed.txt")
        self.assertAlmostEqual(worst_slack(report, "max"), 9.7174, places=6)
        self.assertAlmostEqual(worst_slack(report, "min"), 0.3719, places=6)

    def test_negative_slack_keeps_its_sign(self):
        report = case("flow_sta_violated.txt")
        self.assertAlmostEqual(worst_slack(report, "max"), -12.5, places=6)
        self.assertAlmostEqual(worst_slack(report, "min"), -0.042, places=6)

    def test_unknown_check_fails(self):
        with self.assertRaises(ValueError):
            worst_slack(case("flow_sta_report.txt"), "hold")

    def test_broken_reports_fail(self):
        for name, check in [("flow_sta_no_hold.txt", "min"),
                            ("flow_sta_truncated.txt", "max"),
                            ("flow_sta_sign_mismatch.txt", "min"),
                            ("flow_sta_disagree.txt", "max"),
                            ("flow_sta_garbled.txt", "max"),
                            ("flow_sta_no_paths.txt", "max"),
                            ("flow_sta_no_paths.txt", "min")]:
            with self.subTest(name=name, check=check), self.assertRaises(ValueError):
                worst_slack(case(name), check)

    def test_empty_report_fails(self):
        with self.assertRaises(ValueError):
            worst_slack("", "max")


class SetupWarnings(unittest.TestCase):
    def test_clean_and_warned(self):
        self.assertEqual(setup_warnings(case("flow_sta_report.txt")), 0)
        self.assertEqual(setup_warnings(case("flow_sta_violated.txt")), 2)

    def test_missing_section_fails(self):
        text = case("flow_sta_report.txt").replace("=== check_setup\n", "")
        with self.assertRaises(ValueError):
            setup_warnings(text)


class Derate(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(derate_pct(case("flow_written.sdc")), 5.0, places=6)

    def test_weaker_side_in_both_orders(self):
        # early nets at 3% against late at 5%, then late clock cells at 2% against early at 5%
        self.assertAlmostEqual(derate_pct(case("flow_derate_net_early.sdc")), 3.0, places=6)
        self.assertAlmostEqual(derate_pct(case("flow_derate_late.sdc")), 2.0, places=6)

    def test_underated_nets_count_as_zero(self):
        self.assertAlmostEqual(derate_pct(case("flow_derate_cell_only.sdc")), 0.0, places=6)

    def test_instance_derate_counts(self):
        self.assertAlmostEqual(derate_pct(case("flow_derate_instance.sdc")), 1.0, places=6)

    def test_broken_sdc_fails(self):
        for name in ["flow_derate_no_clock.sdc", "flow_derate_no_value.sdc"]:
            with self.subTest(name=name), self.assertRaises(ValueError):
                derate_pct(case(name))
        with self.assertRaises(ValueError):
            derate_pct("")


class Routing(unittest.TestCase):
    def test_last_count_of_the_router(self):
        self.assertEqual(route_violations(case("flow_route_log.txt")), 2)

    def test_unfinished_routing_fails(self):
        with self.assertRaises(ValueError):
            route_violations(case("flow_route_log_unfinished.txt"))
        with self.assertRaises(ValueError):
            route_violations("")

    def test_last_antenna_check(self):
        self.assertEqual(antenna_violations(case("flow_route_log.txt")), (1, 2))

    def test_missing_antenna_check_fails(self):
        with self.assertRaises(ValueError):
            antenna_violations(case("flow_route_log_no_antenna.txt"))

    def test_drc_report(self):
        self.assertEqual(drc_report_count(case("flow_route_drc.rpt")), 2)
        self.assertEqual(drc_report_count(""), 0)

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(ValueError):
            drc_report_count(case("flow_route_drc_garbled.rpt"))


class Extras(unittest.TestCase):
    def test_known_answer(self):
        extras = design_extras(case("flow_metrics.json"))
        self.assertEqual(extras["cell_count"], 334)
        self.assertAlmostEqual(extras["core_area_um2"], 10095.3)
        self.assertAlmostEqual(extras["die_area_um2"], 19038.5)

    def test_missing_or_garbled_metrics_fail(self):
        with self.assertRaises(ValueError):
            design_extras(case("flow_metrics_no_core.json"))
        with self.assertRaises(ValueError):
            design_extras(case("flow_metrics.json")[:40])


if __name__ == "__main__":
    unittest.main()
