import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FIGURE = re.compile(r"^(\w+)[ \t]*=[ \t]*(\S*)", re.M)

# A NaN, which ngspice gives for inf - inf; 0/0 is refused as an error.
NAN = "let big = 1e200\nlet nan = big * big - big * big\n"


class Run:
    def __init__(self, stdout, stderr):
        self.log = stdout + stderr
        self.figures = {}
        for name, value in FIGURE.findall(stdout):
            self.figures.setdefault(name, []).append(value)
        self.errors = [line for line in self.log.splitlines() if re.match(r"^\s*error\b", line, re.I)]

    def value(self, name):
        """The last number printed under NAME, or None when none was."""
        try:
            return float(self.figures[name][-1])
        except (KeyError, ValueError):
            return None


def simulate(case, changes=()):
    """Run tests/cases/CASE, after the text replacements CHANGES, in a temporary folder."""
    text = (CASES / case).read_text()
    for old, new in changes:
        if old not in text:
            raise AssertionError(f"{case}: {old!r} not in the deck")
        text = text.replace(old, new)
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / case).write_text(text)
        run = subprocess.run(["ngspice", "-b", "-n", case], cwd=work, capture_output=True,
                             text=True, timeout=60)
    return Run(run.stdout, run.stderr)


def after(line, extra):
    """A change that adds EXTRA control lines after LINE."""
    return (line + "\n", line + "\n" + extra)


class DeckTest(unittest.TestCase):
    def assertFigures(self, run, expected, rel=1e-5, absolute=None):
        self.assertEqual(run.errors, [], run.log)
        for name, answer in expected.items():
            found = run.value(name)
            self.assertIsNotNone(found, f"{name} not printed\n{run.log}")
            tolerance = absolute if absolute is not None else rel * max(abs(answer), 1e-12)
            self.assertAlmostEqual(found, answer, delta=tolerance, msg=name)

    def assertFailed(self, run, names):
        """ngspice reports an error and prints no number under any of NAMES."""
        self.assertNotEqual(run.errors, [], run.log)
        for name in names:
            self.assertIsNone(run.value(name), f"{name} printed a value\n{run.log}")


def ladder_source(steps, bottom=0.850):
    """Bvref line for a code table that starts at BOTTOM and rises by STEPS (32 codes)."""
    values = [bottom]
    for step in steps:
        values.append(values[-1] + step)
    table = ", ".join(f"{2 * code}, {value:.4f}" for code, value in enumerate(values))
    return f"Bvref vref 0 V=pwl(v(tap), {table})"


def steps_with(changes):
    steps = [0.004] * 31
    for code, step in changes.items():
        steps[code] = step
    return steps


CODES_SOURCE = "Bvref vref 0 V=pwl(v(tap), 0, 0.850, 62, 0.974)"
CODES_FIGURES = ["vref_code0", "vref_code16", "vref_code31", "step_max_pct", "step_min_pct",
                 "cover_margin_pct"]


class CodesTest(DeckTest):
    def test_known_answer(self):
        # 0.850 V plus 4 mV a code: largest step over code 0, smallest over code 30
        self.assertFigures(simulate("measure_codes.sp"), {
            "vref_code0": 0.850, "vref_code16": 0.914, "vref_code31": 0.974,
            "step_max_pct": 0.004 / 0.850 * 100, "step_min_pct": 0.004 / 0.970 * 100,
            "cover_margin_pct": 0.040 / 0.890 * 100})

    def test_largest_step_in_either_order(self):
        # 12 mV over code 5 (0.870 V) and 8 mV over code 25, then the other way
        early = simulate("measure_codes.sp", [(CODES_SOURCE, ladder_source(steps_with({5: 0.012, 25: 0.008})))])
        late = simulate("measure_codes.sp", [(CODES_SOURCE, ladder_source(steps_with({5: 0.008, 25: 0.012})))])
        self.assertFigures(early, {"step_max_pct": 0.012 / 0.870 * 100, "vref_code31": 0.986})
        self.assertFigures(late, {"step_max_pct": 0.012 / 0.954 * 100, "vref_code31": 0.986})

    def test_falling_step_is_negative(self):
        # code 21 lies 2 mV below code 20 (0.930 V)
        run = simulate("measure_codes.sp", [(CODES_SOURCE, ladder_source(steps_with({20: -0.002})))])
        self.assertFigures(run, {"step_min_pct": -0.002 / 0.930 * 100,
                                 "step_max_pct": 0.004 / 0.850 * 100})

    def test_coverage_takes_the_lesser_side(self):
        # codes 0.800 to 0.924 V: 90 mV below the target, 34 mV above
        high_side = simulate("measure_codes.sp", [(CODES_SOURCE, ladder_source(steps_with({}), 0.800))])
        self.assertFigures(high_side, {"cover_margin_pct": 0.034 / 0.890 * 100})
        # codes 0.900 to 1.024 V leave the target uncovered by 10 mV
        uncovered = simulate("measure_codes.sp", [(CODES_SOURCE, ladder_source(steps_with({}), 0.900))])
        self.assertFigures(uncovered, {"cover_margin_pct": -0.010 / 0.890 * 100})

    def test_missing_vref_fails(self):
        run = simulate("measure_codes.sp", [("Bvref vref 0", "Bvref vout 0"),
                                            ("Rload vref 0", "Rload vout 0")])
        self.assertFailed(run, CODES_FIGURES)

    def test_short_sweep_fails(self):
        self.assertFailed(simulate("measure_codes.sp", [("dc Vtap 0 62 2", "dc Vtap 0 60 2")]),
                          CODES_FIGURES)

    def test_long_sweep_fails(self):
        self.assertFailed(simulate("measure_codes.sp", [("dc Vtap 0 62 2", "dc Vtap 0 64 2")]),
                          CODES_FIGURES)

    def test_nan_fails(self):
        run = simulate("measure_codes.sp", [after("dc Vtap 0 62 2", NAN + "let vref[7] = nan\n")])
        self.assertFailed(run, CODES_FIGURES)


LINE_SOURCE = "Bvref vref 0 V=0.9 + 0.001 * v(tap) * (v(vdd) - 3.3)"
LINE_FIGURES = ["shift_code0_pct", "shift_code16_pct", "shift_code31_pct", "shift_pct"]


class LineTest(DeckTest):
    def test_known_answer(self):
        # 1 mV per volt per tap step over a 0.66 V sweep, against 0.9 V at 3.3 V
        self.assertFigures(simulate("measure_line.sp"), {
            "shift_code0_pct": 0.0, "shift_code16_pct": 0.032 * 0.66 / 0.9 * 100,
            "shift_code31_pct": 0.062 * 0.66 / 0.9 * 100, "shift_pct": 0.062 * 0.66 / 0.9 * 100},
            absolute=1e-5)

    def test_worst_code_in_either_order(self):
        run = simulate("measure_line.sp", [(LINE_SOURCE, "Bvref vref 0 V=0.9 + 0.001 * (62 - v(tap)) * (v(vdd) - 3.3)")])
        self.assertFigures(run, {
            "shift_code0_pct": 0.062 * 0.66 / 0.9 * 100, "shift_code16_pct": 0.030 * 0.66 / 0.9 * 100,
            "shift_code31_pct": 0.0, "shift_pct": 0.062 * 0.66 / 0.9 * 100}, absolute=1e-5)

    def test_span_is_largest_minus_least(self):
        # a peak at 3.3 V: both ends 0.1089 V2 times the slope below it, no end-to-end change
        run = simulate("measure_line.sp", [(LINE_SOURCE, "Bvref vref 0 V=0.9 - 0.001 * v(tap) * (v(vdd) - 3.3) * (v(vdd) - 3.3)")])
        self.assertFigures(run, {"shift_code16_pct": 0.032 * 0.1089 / 0.9 * 100,
                                 "shift_pct": 0.062 * 0.1089 / 0.9 * 100})

    def test_reference_is_vref_at_3v3(self):
        # VREF = 0.3 VDD: 0.198 V against 0.990 V; the sweep's ends would give 22.2% or 18.2%
        run = simulate("measure_line.sp", [(LINE_SOURCE, "Bvref vref 0 V=0.3 * v(vdd)")])
        self.assertFigures(run, {"shift_pct": 20.0})

    def test_reference_found_on_a_longer_sweep(self):
        # from 2.0 V the 3.3 V point is number 130, not 33; span 1.63 V times 0.062
        run = simulate("measure_line.sp", [("dc Vdd 2.97 3.63 0.01", "dc Vdd 2.0 3.63 0.01")])
        self.assertFigures(run, {"shift_pct": 0.062 * 1.63 / 0.9 * 100})

    def test_sweep_without_3v3_fails(self):
        run = simulate("measure_line.sp", [("dc Vdd 2.97 3.63 0.01", "dc Vdd 2.97 3.63 0.02")])
        self.assertFailed(run, LINE_FIGURES)

    def test_missing_sweep_fails(self):
        self.assertFailed(simulate("measure_line.sp", [("while i < 3", "while i < 2")]), LINE_FIGURES)

    def test_unlisted_sweeps_fail(self):
        run = simulate("measure_line.sp", [("  set line_sweeps = ( $line_sweeps $curplot )\n", "")])
        self.assertFailed(run, LINE_FIGURES)

    def test_missing_vref_fails(self):
        run = simulate("measure_line.sp", [("Bvref vref 0", "Bvref vout 0"), ("Rload vref 0", "Rload vout 0")])
        self.assertFailed(run, LINE_FIGURES)

    def test_nan_in_one_sweep_fails(self):
        run = simulate("measure_line.sp", [
            ("let i = 0\n", NAN + "let i = 0\n"),
            after("  dc Vdd 2.97 3.63 0.01", "  if i eq 1\n    let vref[10] = nan\n  end\n")])
        self.assertFailed(run, LINE_FIGURES)


STARTUP_SOURCE = ("Vref vref 0 DC 0.995 PWL(0 0 9.9u 0.98 9.9001u 1.0 50u 1.0 50.001u 0.97 52u 0.97 "
                  "52.001u 1.0 300u 1.0)")
STARTUP_FIGURES = ["settle_us", "final_error_pct"]


def startup_source(first, second):
    """VREF at 1 V with FIRST from 50 to 52 us and SECOND from 120 to 123 us."""
    return (f"Vref vref 0 DC 0.995 PWL(0 0 9.9u 0.98 9.9001u 1.0 50u 1.0 50.001u {first} 52u {first} "
            f"52.001u 1.0 120u 1.0 120.001u {second} 123u {second} 123.001u 1.0 300u 1.0)")


class StartupTest(DeckTest):
    def test_known_answer(self):
        # outside the band until 52 us; 1.000 V against 0.995 V
        run = simulate("measure_startup.sp")
        self.assertFigures(run, {"settle_us": 52.0}, absolute=0.001)
        self.assertFigures(run, {"vref_conducting_v": 0.995, "vref_final_v": 1.0,
                                 "final_error_pct": 0.005 / 0.995 * 100})

    def test_last_entry_in_either_order(self):
        # a 30 mV dip and a 15 mV overshoot, either one last; the last ends at 123 us
        dip_first = simulate("measure_startup.sp", [(STARTUP_SOURCE, startup_source(0.97, 1.015))])
        dip_last = simulate("measure_startup.sp", [(STARTUP_SOURCE, startup_source(1.015, 0.97))])
        self.assertFigures(dip_first, {"settle_us": 123.0}, absolute=0.001)
        self.assertFigures(dip_last, {"settle_us": 123.0}, absolute=0.001)

    def test_excursion_inside_the_band_is_settled(self):
        run = simulate("measure_startup.sp", [(STARTUP_SOURCE, startup_source(0.97, 0.995))])
        self.assertFigures(run, {"settle_us": 52.0}, absolute=0.001)

    def test_figure_named_by_the_deck(self):
        run = simulate("measure_startup.sp", [("set final_error_name = final_error_pct",
                                               "set final_error_name = error_pct")])
        self.assertFigures(run, {"error_pct": 0.005 / 0.995 * 100})
        self.assertNotIn("final_error_pct", run.figures)

    def test_zero_current_reference_is_flagged(self):
        # an operating point below 0.8 of the target is the zero-current state
        run = simulate("measure_startup.sp", [("DC 0.995", "DC 0.5")])
        self.assertFigures(run, {"final_error_pct": 100.0})

    def test_missing_operating_point_fails(self):
        run = simulate("measure_startup.sp", [("op\n", "")])
        self.assertFailed(run, ["final_error_pct"])

    def test_missing_transient_fails(self):
        run = simulate("measure_startup.sp", [("tran 10n 300u 0 10n\n", "")])
        self.assertFailed(run, STARTUP_FIGURES)

    def test_missing_vref_fails(self):
        run = simulate("measure_startup.sp", [("Vref vref 0", "Vref vout 0"), ("Rload vref 0", "Rload vout 0"),
                                              ("save v(vref)", "save v(vout)")])
        self.assertFailed(run, STARTUP_FIGURES + ["vref_conducting_v", "vref_final_v"])

    def test_nan_fails(self):
        run = simulate("measure_startup.sp", [after("tran 10n 300u 0 10n", NAN + "let vref[500] = nan\n")])
        self.assertFailed(run, STARTUP_FIGURES)


SEARCH_RESULT = ["t_done_us", "vref_v", "error_pct", "code", "range"]
SECOND_EDGE_KICK = "24.101u 0.9005 24.2u 0.9005"
FOURTH_EDGE_KICK = "32.101u 0.9092 32.2u 0.9092"
FIFTH_CLOCK = "36u 0 36.001u 3.3 37u 3.3 37.001u 0"


class SearchTest(DeckTest):
    def test_known_answer(self):
        # DONE at 40.0005 us; at 44.0005 us VREF 0.8945 V against 0.890 V, bits 10110
        self.assertFigures(simulate("measure_search.sp"), {
            "t_done_us": 40.0005, "vref_v": 0.8945, "error_pct": 0.0045 / 0.890 * 100,
            "code": 22, "range": 0, "kick_mv": 0.8, "local_step_mv": 3.0, "residual_mv": 3.0,
            "code_miss": 0})

    def test_settling_from_done(self):
        # VREF falls from 0.910 V at 42 us and enters 0.1% of 0.8945 V at 42.094 us
        run = simulate("measure_search.sp")
        self.assertFigures(run, {"settle_done_us": 2.094}, absolute=0.012)

    def test_settled_at_done_reads_zero(self):
        run = simulate("measure_search.sp", [("42u 0.91 42.1u 0.8945", "39u 0.91 39.1u 0.8945")])
        self.assertFigures(run, {"settle_done_us": 0})

    def test_late_entry_counts(self):
        # a 2 mV step 3 us after DONE, inside the 4 us window
        run = simulate("measure_search.sp", [("42u 0.91 42.1u 0.8945", "42u 0.91 42.1u 0.8925 43u 0.8925 43.01u 0.8945")])
        self.assertFigures(run, {"settle_done_us": 3.01}, absolute=0.012)

    def test_code_miss_either_way(self):
        below = simulate("measure_search.sp", [("let expected_code = 22", "let expected_code = 21")])
        self.assertFigures(below, {"code_miss": 1})
        above = simulate("measure_search.sp", [("let expected_code = 22", "let expected_code = 24")])
        self.assertFigures(above, {"code_miss": 2})

    def test_residual_read_before_last_edge(self):
        # VTEST moves by 1 mV after the last decision edge at 36 us
        run = simulate("measure_search.sp", [("Vtest vtest_source 0 PWL(0 0.890 46u 0.890",
                                              "Vtest vtest_source 0 PWL(0 0.890 38u 0.890 38.1u 0.891 46u 0.891")])
        self.assertFigures(run, {"local_step_mv": 3.0, "residual_mv": 3.0})

    def test_short_run_fails(self):
        run = simulate("measure_search.sp", [("tran 10n 52u 0 10n", "tran 10n 43u 0 10n")])
        self.assertFailed(run, SEARCH_RESULT[1:] + ["residual_mv", "code_miss"])

    def test_calibration_edges_skipped(self):
        # two calibration edges at 12 and 16 us, a 5 mV kick after the first
        clock = "Vclk clk 0 PWL(0 0 12u 0 12.001u 3.3 13u 3.3 13.001u 0 16u 0 16.001u 3.3 17u 3.3 17.001u 0\n+ 20u 0"
        kick = "Vref vref 0 PWL(0 0.9 12.1u 0.9 12.101u 0.905 12.2u 0.905 12.201u 0.9 24.1u 0.9"
        changes = [("Vclk clk 0 PWL(0 0 20u 0", clock), ("Vref vref 0 PWL(0 0.9 24.1u 0.9", kick)]
        skipped = simulate("measure_search.sp", changes + [("let calibration_edges = 0", "let calibration_edges = 2")])
        self.assertFigures(skipped, {"kick_mv": 0.8})
        counted = simulate("measure_search.sp", changes)
        self.assertFigures(counted, {"kick_mv": 5.0})

    def test_residual_toward_the_step_above(self):
        # VTEST 3 mV above VREF: the step toward it, 22 to 23, is 5 mV
        run = simulate("measure_search.sp", [("Vtest vtest_source 0 PWL(0 0.890 46u 0.890",
                                              "Vtest vtest_source 0 PWL(0 0.8975 46u 0.8975")])
        self.assertFigures(run, {"local_step_mv": 5.0, "residual_mv": 0.5})

    def test_residual_missing_tap_fails(self):
        run = simulate("measure_search.sp", [("Vtap21 tap21 0 0.8915\n", "")])
        self.assertFailed(run, ["residual_mv"])

    def test_residual_misread_code_fails(self):
        # the result's own tap 5 mV away from VREF
        run = simulate("measure_search.sp", [("Vtap22 tap22 0 0.8945", "Vtap22 tap22 0 0.8995")])
        self.assertFailed(run, ["residual_mv", "local_step_mv"])

    def test_kick_in_either_order_and_sign(self):
        # 0.8 mV up after the second edge and 0.5 mV down after the fourth
        up_first = simulate("measure_search.sp", [(SECOND_EDGE_KICK, "24.101u 0.9008 24.2u 0.9008"),
                                                  (FOURTH_EDGE_KICK, "32.101u 0.9095 32.2u 0.9095")])
        self.assertFigures(up_first, {"kick_mv": 0.8})
        # 0.3 mV down after the second edge and 0.6 mV up after the fourth
        up_last = simulate("measure_search.sp", [(SECOND_EDGE_KICK, "24.101u 0.8997 24.2u 0.8997"),
                                                 (FOURTH_EDGE_KICK, "32.101u 0.9106 32.2u 0.9106")])
        self.assertFigures(up_last, {"kick_mv": 0.6})

    def test_range_raised(self):
        run = simulate("measure_search.sp", [("Vrange range 0 PWL(0 0 46u 0 46.1u 1.2)",
                                              "Vrange range 0 PWL(0 0 43u 0 43.1u 1.2)")])
        self.assertFigures(run, {"range": 1, "code": 22})

    def test_done_never_rises_fails(self):
        run = simulate("measure_search.sp", [("Vdone done 0 PWL(0 0 40u 0 40.001u 1.2)", "Vdone done 0 0")])
        self.assertFailed(run, SEARCH_RESULT)

    def test_missing_decision_fails(self):
        run = simulate("measure_search.sp", [(FIFTH_CLOCK, "")])
        self.assertFailed(run, ["kick_mv"])

    def test_bit_between_rails_fails(self):
        # an unknown logic output sits at half the rail
        run = simulate("measure_search.sp", [("Vcode2 code2 0 PWL(0 0 41u 0 41.1u 1.2)",
                                              "Vcode2 code2 0 PWL(0 0 41u 0 41.1u 0.6)")])
        self.assertFailed(run, ["code", "range"])

    def test_missing_tester_voltage_fails(self):
        run = simulate("measure_search.sp", [("Vtest vtest_source 0", "Vtest vtest 0"),
                                             ("Rtest vtest_source 0", "Rtest vtest 0"),
                                             ("save v(vref) v(vtest_source)", "save v(vref) v(vtest)")])
        self.assertFailed(run, SEARCH_RESULT + ["kick_mv"])

    def test_nan_fails(self):
        run = simulate("measure_search.sp", [after("tran 10n 52u 0 10n", NAN + "let vref[3000] = nan\n")])
        self.assertFailed(run, SEARCH_RESULT + ["kick_mv"])


class SearchTargetTest(DeckTest):
    def test_known_answer(self):
        # half tap 14 at 0.888 V is 2 mV from the target, half tap 15 2.5 mV
        self.assertFigures(simulate("measure_search_target.sp"), {
            "half_tap_v": 0.888, "vtest_v": 0.88835, "expected_code": 15, "expected_variable": 15})

    def test_half_tap_above_the_target_goes_below(self):
        # half tap 15 moved to 0.8905 V, now the nearest and above the target
        run = simulate("measure_search_target.sp", [("V15 tap15h 0 0.8925", "V15 tap15h 0 0.8905")])
        self.assertFigures(run, {"half_tap_v": 0.8905, "vtest_v": 0.89015, "expected_code": 15})

    def test_odd_half_tap_below_the_target_goes_above(self):
        # every half tap moved to 0.8285 + 0.004 k V: half tap 15 at 0.8885 V is the nearest, below the target
        deck = (CASES / "measure_search_target.sp").read_text()
        lines = re.findall(r"^V(\d+) tap\d+h 0 \S+$", deck, re.M)
        moved = [(re.search(rf"^V{k} tap{k}h 0 \S+$", deck, re.M).group(0), f"V{k} tap{k}h 0 {0.8285 + 0.004 * int(k):.4f}")
                 for k in lines]
        run = simulate("measure_search_target.sp", moved)
        self.assertFigures(run, {"half_tap_v": 0.8885, "vtest_v": 0.88885, "expected_code": 16})

    def test_nearest_from_either_side(self):
        # half tap 14 at 0.8884 V (1.6 mV below) against half tap 15 at 0.8918 V (1.8 mV above)
        below = simulate("measure_search_target.sp", [("V14 tap14h 0 0.888", "V14 tap14h 0 0.8884"),
                                                      ("V15 tap15h 0 0.8925", "V15 tap15h 0 0.8918")])
        self.assertFigures(below, {"half_tap_v": 0.8884, "expected_code": 15})
        # half tap 14 at 0.8882 V (1.8 mV below) against half tap 15 at 0.8916 V (1.6 mV above)
        above = simulate("measure_search_target.sp", [("V14 tap14h 0 0.888", "V14 tap14h 0 0.8882"),
                                                      ("V15 tap15h 0 0.8925", "V15 tap15h 0 0.8916")])
        self.assertFigures(above, {"half_tap_v": 0.8916, "vtest_v": 0.89125, "expected_code": 15})

    def test_falling_taps_fail(self):
        run = simulate("measure_search_target.sp", [("V20 tap20h 0 0.912", "V20 tap20h 0 0.907")])
        self.assertFailed(run, ["half_tap_v", "vtest_v", "expected_code"])

    def test_target_beyond_the_taps_takes_the_end(self):
        # above half tap 30 (0.952 V): VTEST 0.35 mV above it, nearest code 31
        above = simulate("measure_search_target.sp", [(".csparam vref_target = 0.890", ".csparam vref_target = 0.960")])
        self.assertFigures(above, {"half_tap_v": 0.952, "vtest_v": 0.95235, "expected_code": 31})
        # below half tap 0 (0.832 V): VTEST 0.35 mV below it, nearest code 0
        below = simulate("measure_search_target.sp", [(".csparam vref_target = 0.890", ".csparam vref_target = 0.800")])
        self.assertFigures(below, {"half_tap_v": 0.832, "vtest_v": 0.83165, "expected_code": 0})

    def test_missing_half_tap_fails(self):
        run = simulate("measure_search_target.sp", [("V30 tap30h 0 0.952\n", "")])
        self.assertFailed(run, ["half_tap_v", "vtest_v", "expected_code"])

    def test_nan_fails(self):
        run = simulate("measure_search_target.sp", [("op\n", "op\n" + NAN + "let v(xdut.xladder.tap3h) = nan\n")])
        self.assertFailed(run, ["half_tap_v", "vtest_v", "expected_code"])


RANGE_SOURCE = "Vrange range 0 PWL(0 0 20.5u 0 20.501u 1.2 30u 1.2 30.001u 0)"


class SearchRangeTest(DeckTest):
    def test_known_answer(self):
        self.assertFigures(simulate("measure_search_range.sp"), {"range": 1})

    def test_low_range_reads_zero(self):
        run = simulate("measure_search_range.sp", [(RANGE_SOURCE, "Vrange range 0 PWL(0 0 21.5u 0 21.501u 1.2)")])
        self.assertFigures(run, {"range": 0})

    def test_done_missing_fails(self):
        run = simulate("measure_search_range.sp", [("Vdone done 0 PWL(0 0 20u 0 20.001u 1.2)", "Vdone done 0 0")])
        self.assertFailed(run, ["range"])

    def test_short_run_fails(self):
        run = simulate("measure_search_range.sp", [("tran 10n 40u 0 10n", "tran 10n 20.5u 0 10n")])
        self.assertFailed(run, ["range"])

    def test_range_between_rails_fails(self):
        run = simulate("measure_search_range.sp", [(RANGE_SOURCE, "Vrange range 0 PWL(0 0 20.5u 0 20.501u 0.6 30u 0.6 30.001u 0)")])
        self.assertFailed(run, ["range"])

    def test_nan_fails(self):
        run = simulate("measure_search_range.sp", [after("tran 10n 40u 0 10n", NAN + "let range[100] = nan\n")])
        self.assertFailed(run, ["range"])


BROWNOUT_FIGURES = ["loaded_error_pct", "settle_valid_us", "restarted", "error_pct", "ready_fell"]


class BrownoutTest(DeckTest):
    def test_known_answer(self):
        # VREF falls 10 mV in 3 us from 10 us and enters 0.85 V +- 0.85 mV at 12.745 us
        self.assertFigures(simulate("measure_brownout.sp"), {
            "vref_loaded_v": 0.85, "vref_tap5_v": 0.8505,
            "loaded_error_pct": 0.0005 / 0.8505 * 100, "error_pct": 0.001 / 0.85 * 100,
            "restarted": 1, "ready_fell": 0})
        self.assertFigures(simulate("measure_brownout.sp"), {"settle_valid_us": 2.745}, absolute=0.06)

    def test_settled_before_valid_reads_zero(self):
        run = simulate("measure_brownout.sp", [("Vvalid valid 0 PWL(0 0 10u 0 10.001u 1.2)",
                                                "Vvalid valid 0 PWL(0 0 14u 0 14.001u 1.2)")])
        self.assertFigures(run, {"settle_valid_us": 0})

    def test_flags_the_other_way(self):
        run = simulate("measure_brownout.sp", [("31u 1.5 32u 1.5", "31u 0.8 32u 0.8"),
                                               ("31u 1.0 32u 1.0", "31u 0.2 32u 0.2")])
        self.assertFigures(run, {"restarted": 0, "ready_fell": 1})

    def test_recovery_read_at_the_end(self):
        # VREF 0.3 mV below its loaded value at 82 us
        run = simulate("measure_brownout.sp", [("60u 0.85 65u 0.851", "60u 0.85 81u 0.85 81.5u 0.8497")])
        self.assertFigures(run, {"error_pct": 0.0003 / 0.85 * 100})

    def test_valid_never_rises_fails(self):
        run = simulate("measure_brownout.sp", [("Vvalid valid 0 PWL(0 0 10u 0 10.001u 1.2)", "Vvalid valid 0 0")])
        self.assertFailed(run, ["settle_valid_us"])

    def test_short_run_fails(self):
        run = simulate("measure_brownout.sp", [("tran 50n 83u 0 50n", "tran 50n 82u 0 50n")])
        self.assertFailed(run, BROWNOUT_FIGURES)

    def test_missing_tap_fails(self):
        run = simulate("measure_brownout.sp", [("Vtap5 tap5 0", "Vtap5 tap6 0"), ("Rtap5 tap5 0", "Rtap5 tap6 0")])
        self.assertFailed(run, BROWNOUT_FIGURES)

    def test_nan_fails(self):
        run = simulate("measure_brownout.sp", [after("tran 50n 83u 0 50n", NAN + "let vref[1000] = nan\n")])
        self.assertFailed(run, BROWNOUT_FIGURES)


IQ_RESET_FIGURES = ["after_reset_ua", "idle_ua", "added_ua", "en_high"]


class IqResetTest(DeckTest):
    def test_known_answer(self):
        self.assertFigures(simulate("measure_iq_reset.sp"), {
            "after_reset_ua": 21.5, "idle_ua": 14.0, "added_ua": 7.5, "en_high": 0}, rel=1e-4)

    def test_lower_after_the_reset_is_negative(self):
        run = simulate("measure_iq_reset.sp", [("20u 20u 32u 20u 33u 13.5u", "20u 12u 32u 12u 33u 13.5u")])
        self.assertFigures(run, {"added_ua": -0.5}, rel=1e-3)

    def test_enable_left_high_is_flagged(self):
        run = simulate("measure_iq_reset.sp", [("17u 3.3 17.1u 0)", "17u 3.3 40u 3.3 40.1u 0)")])
        self.assertFigures(run, {"en_high": 1})

    def test_short_run_fails(self):
        run = simulate("measure_iq_reset.sp", [("tran 50n 50u 0 50n", "tran 50n 46u 0 50n")])
        self.assertFailed(run, IQ_RESET_FIGURES)

    def test_missing_rail_fails(self):
        run = simulate("measure_iq_reset.sp", [("save i(Vdd) i(Vddl)", "save i(Vdd)"),
                                               ("Vddl vddl 0 1.2", "Vddx vddl 0 1.2")])
        self.assertFailed(run, IQ_RESET_FIGURES)

    def test_nan_fails(self):
        run = simulate("measure_iq_reset.sp", [after("tran 50n 50u 0 50n", NAN + "let vdd#branch[300] = nan\n")])
        self.assertFailed(run, IQ_RESET_FIGURES)


class LoopTest(DeckTest):
    def test_known_answer(self):
        # T = -0.75 G1 / (3 G + jwC2); at 1 Hz wC2 is 6.28 uS against 3 mS
        self.assertFigures(simulate("measure_loop.sp"), {"gain_margin_db": 12.0412, "loop_gain_dc": -0.25},
                           absolute=1e-4)

    def test_peak_at_the_top_of_the_range(self):
        # C across R1: T tends to -0.75 at 1 GHz, 2.499 dB, while it is -0.25 at 1 Hz
        run = simulate("measure_loop.sp", [("C2 ng 0 1u", "C1 amp ng 1u")])
        self.assertFigures(run, {"gain_margin_db": 2.4988, "loop_gain_dc": -0.25}, absolute=1e-4)

    def test_one_run_only_fails(self):
        run = simulate("measure_loop.sp", [("alter @iinj[acmag] = 1\nac dec 20 1 1g\n", "")])
        self.assertFailed(run, ["gain_margin_db", "loop_gain_dc"])

    def test_runs_over_other_frequencies_fail(self):
        run = simulate("measure_loop.sp", [("alter @iinj[acmag] = 1\nac dec 20 1 1g",
                                            "alter @iinj[acmag] = 1\nac dec 10 1 1g")])
        self.assertFailed(run, ["gain_margin_db", "loop_gain_dc"])

    def test_nan_fails(self):
        run = simulate("measure_loop.sp", [after("alter @iinj[acmag] = 1\nac dec 20 1 1g",
                                                 "setplot ac1\n" + NAN + "let ng[40] = nan\nsetplot ac2\n")])
        self.assertFailed(run, ["gain_margin_db", "loop_gain_dc"])


class BandNoiseTest(DeckTest):
    def test_known_answer(self):
        self.assertFigures(simulate("measure_band_noise.sp"), {"band_noise_mv": 0.016085}, rel=2e-3)

    def test_pole_sets_the_band(self):
        # a pole at 4 MHz: 4kTR fc (atan(25) - atan(2.5e-6)), 0.031859 mV
        run = simulate("measure_band_noise.sp", [("let band_pole_hz = 1e6", "let band_pole_hz = 4e6")])
        self.assertFigures(run, {"band_noise_mv": 0.031859}, rel=2e-3)

    def test_resistance_scales_the_figure(self):
        # four times the resistance, twice the noise
        run = simulate("measure_band_noise.sp", [("R1 in out 10k", "R1 in out 40k")])
        self.assertFigures(run, {"band_noise_mv": 0.032170}, rel=2e-3)

    def test_missing_pole_fails(self):
        run = simulate("measure_band_noise.sp", [("let band_pole_hz = 1e6\n", "")])
        self.assertFailed(run, ["band_noise_mv"])

    def test_missing_spectrum_fails(self):
        run = simulate("measure_band_noise.sp", [("setplot noise1", "setplot noise2")])
        self.assertFailed(run, ["band_noise_mv"])

    def test_nan_fails(self):
        run = simulate("measure_band_noise.sp", [after("let band_pole_hz = 1e6",
                                                       NAN + "let onoise_spectrum[100] = nan")])
        self.assertFailed(run, ["band_noise_mv"])


if __name__ == "__main__":
    unittest.main()
