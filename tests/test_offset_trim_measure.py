import unittest

from test_deck_measure import NAN, DeckTest, after, simulate

CASE = "measure_offset_trim.sp"
SOURCE = "Bpad pad 0 V=0.8899 + pwl(v(code), 0, 0.0130, 64, 0, 127, -0.0126)"
FIGURES = ["threshold_code0_mv", "threshold_code64_mv", "threshold_code127_mv", "range_low_mv",
           "range_high_mv", "step_max_mv", "step_min_mv"]


def pad_source(points):
    """Bpad line for a threshold in mV given at (code, mV) corners, linear in between."""
    table = ", ".join(f"{code}, {mv / 1000:.9f}" for code, mv in points)
    return f"Bpad pad 0 V=0.8899 + pwl(v(code), {table})"


def with_steps(changes):
    """Threshold falling 0.2 mV a code from 12.8 mV, except CHANGES[k] mV from code k to k + 1."""
    levels = [12.8]
    for code in range(127):
        levels.append(levels[-1] - changes.get(code, 0.2))
    return pad_source(enumerate(levels))


class OffsetTrimTest(DeckTest):
    def test_known_answer(self):
        # 13.0 mV over 64 codes below the middle and 12.6 mV over 63 above it
        run = simulate(CASE)
        self.assertFigures(run, {
            "threshold_code0_mv": 13.0, "threshold_code127_mv": -12.6, "range_low_mv": 13.0,
            "range_high_mv": 12.6, "step_max_mv": 13.0 / 64, "step_min_mv": 0.2})
        self.assertFigures(run, {"threshold_code64_mv": 0.0}, absolute=1e-6)

    def test_offset_moves_thresholds_not_ranges(self):
        # half a step lower at every code
        run = simulate(CASE, [(SOURCE, SOURCE.replace("0.8899 +", "0.8898 +"))])
        self.assertFigures(run, {"threshold_code0_mv": 12.9, "threshold_code64_mv": -0.1,
                                 "threshold_code127_mv": -12.7, "range_low_mv": 13.0,
                                 "range_high_mv": 12.6}, rel=1e-4)

    def test_reversed_trim_is_negative(self):
        # the threshold rises with the code, as with every switch pair swapped
        run = simulate(CASE, [(SOURCE, pad_source([(0, -13.0), (64, 0), (127, 12.6)]))])
        self.assertFigures(run, {"range_low_mv": -13.0, "range_high_mv": -12.6,
                                 "step_max_mv": 13.0 / 64, "step_min_mv": -13.0 / 64})

    def test_largest_step_in_either_order(self):
        # 0.5 mV from code 10 to 11 and 0.35 mV from 100 to 101, then the other way
        early = simulate(CASE, [(SOURCE, with_steps({10: 0.5, 100: 0.35}))])
        late = simulate(CASE, [(SOURCE, with_steps({10: 0.35, 100: 0.5}))])
        self.assertFigures(early, {"step_max_mv": 0.5, "step_min_mv": 0.2})
        self.assertFigures(late, {"step_max_mv": 0.5, "step_min_mv": 0.2})

    def test_largest_step_takes_a_falling_step(self):
        # a rise of 0.6 mV from code 70 to 71 outweighs every fall
        run = simulate(CASE, [(SOURCE, with_steps({70: -0.6}))])
        self.assertFigures(run, {"step_max_mv": 0.6, "step_min_mv": -0.6})

    def test_least_step_in_either_order(self):
        # rises of 0.05 mV at code 20 and 0.03 mV at code 90, then the other way
        early = simulate(CASE, [(SOURCE, with_steps({20: -0.05, 90: -0.03}))])
        late = simulate(CASE, [(SOURCE, with_steps({20: -0.03, 90: -0.05}))])
        self.assertFigures(early, {"step_min_mv": -0.05, "step_max_mv": 0.2})
        self.assertFigures(late, {"step_min_mv": -0.05, "step_max_mv": 0.2})

    def test_points_between_codes_are_passed_over(self):
        # a 5 mV spike at code 30.5 is no step; a sweep of whole codes gives the same
        spiked = pad_source([(0, 13.0), (30, 13.0 - 30 * 13.0 / 64), (30.5, 5.0),
                             (31, 13.0 - 31 * 13.0 / 64), (64, 0), (127, -12.6)])
        run = simulate(CASE, [(SOURCE, spiked)])
        self.assertFigures(run, {"step_max_mv": 13.0 / 64, "range_low_mv": 13.0})
        whole = simulate(CASE, [("dc Vcode 0 127 0.25", "dc Vcode 0 127 1")])
        self.assertFigures(whole, {"range_low_mv": 13.0, "range_high_mv": 12.6, "step_min_mv": 0.2})

    def test_short_sweep_fails(self):
        self.assertFailed(simulate(CASE, [("dc Vcode 0 127 0.25", "dc Vcode 0 126 0.25")]), FIGURES)

    def test_sweep_from_code_one_fails(self):
        self.assertFailed(simulate(CASE, [("dc Vcode 0 127 0.25", "dc Vcode 1 127 0.25")]), FIGURES)

    def test_falling_sweep_fails(self):
        # read in the sweep's order, it would give every figure with its sign swapped
        self.assertFailed(simulate(CASE, [("dc Vcode 0 127 0.25", "dc Vcode 127 0 -0.25")]), FIGURES)

    def test_sweep_between_codes_fails(self):
        self.assertFailed(simulate(CASE, [("dc Vcode 0 127 0.25", "dc Vcode 0.1 127.1 1")]), FIGURES)

    def test_sweep_past_the_last_code_fails(self):
        self.assertFailed(simulate(CASE, [("dc Vcode 0 127 0.25", "dc Vcode 0 128 0.25")]), FIGURES)

    def test_missing_pad_fails(self):
        run = simulate(CASE, [("Bpad pad 0", "Bpad vtest 0"), ("Rpad pad 0", "Rpad vtest 0")])
        self.assertFailed(run, FIGURES)

    def test_missing_code_fails(self):
        run = simulate(CASE, [("Vcode code 0 0", "Vcode tap 0 0"), ("v(code)", "v(tap)")])
        self.assertFailed(run, FIGURES)

    def test_nan_fails(self):
        run = simulate(CASE, [after("dc Vcode 0 127 0.25", NAN + "let pad[200] = nan\n")])
        self.assertFailed(run, FIGURES)


if __name__ == "__main__":
    unittest.main()
