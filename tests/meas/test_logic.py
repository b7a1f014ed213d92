import os
import tempfile
import unittest

import logic

INV0 = "inv_am: tb_logic.u_am.u_inv invariant_failures = 0 runt = 0 stop_low = 0 order = 0\n"


class Judge(unittest.TestCase):
    def test_a_clean_pass(self):
        self.assertEqual(logic.judge("search", "INFO search: x\nCASE search: PASS (5 checks)\n" + INV0), [])

    def test_a_failed_case(self):
        why = logic.judge("search", "CHECK FAIL search: landing 2.5 outside 3..12\n"
                          "CASE search: FAIL (1 of 5 checks failed)\n" + INV0)
        self.assertIn("case failed", why)
        self.assertTrue(any("landing 2.5" in w for w in why))

    def test_no_case_line(self):
        self.assertTrue(logic.judge("search", INV0))

    def test_a_pass_of_another_case(self):
        self.assertTrue(logic.judge("lol", "CASE search: PASS (5 checks)\n" + INV0))

    def test_two_pass_lines(self):
        self.assertTrue(logic.judge("search", "CASE search: PASS (1 checks)\nCASE search: PASS (1 checks)\n" + INV0))

    def test_invariants_counted(self):
        bad = INV0.replace("invariant_failures = 0 runt = 0", "invariant_failures = 1 runt = 1")
        self.assertTrue(logic.judge("stop", "CASE stop: PASS (3 checks)\n" + bad))

    def test_invariant_line_missing(self):
        self.assertTrue(logic.judge("stop", "CASE stop: PASS (3 checks)\n"))

    def test_parameter_errors(self):
        self.assertTrue(logic.judge("search", "am_params: ERROR missing ring_k in x.txt\n"
                                    "CASE search: PASS (5 checks)\n" + INV0))

    def test_ordering_assertion_of_the_logic(self):
        self.assertTrue(logic.judge("search", "ERROR: saatick_ctrl: codes moved outside retention (t = 5)\n"
                                    "CASE search: PASS (5 checks)\n" + INV0))

    def test_garbled_output(self):
        self.assertTrue(logic.judge("search", "\x00\x01 CASE search PASS\n"))


class SweepSummary(unittest.TestCase):
    L8 = "N = 8 locked by cycle 30 from 2 of 11 presets, worst 88 cycles"
    L15 = "N = 15 locked by cycle 30 from 0 of 11 presets, worst 120 cycles"

    def test_known_answer(self):
        self.assertEqual(logic.sweep_summary([self.L8, "N = 8 landing 5.584, lock cycle ...", self.L15]),
                         (2, 22, 120))

    def test_worst_in_both_orders(self):
        self.assertEqual(logic.sweep_summary([self.L15, self.L8])[2], 120)
        self.assertEqual(logic.sweep_summary([self.L8, self.L15])[2], 120)

    def test_no_sweep_lines(self):
        self.assertEqual(logic.sweep_summary(["N = 8 clk_out 2.4 GHz"]), (0, 0, None))

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            logic.sweep_summary(["N = 8 locked by cycle 30 from two of 11 presets, worst 88 cycles"])

    def test_more_locked_than_presets_fails(self):
        with self.assertRaises(ValueError):
            logic.sweep_summary(["N = 8 locked by cycle 30 from 12 of 11 presets, worst 88 cycles"])


class SearchSummary(unittest.TestCase):
    A = "N = 8 lock at 2.422 us after reset, rng 0 band 88 landing 5.584 units (loop: integral 5.250, rc 128, guard 0)"
    B = "N = 15 lock at 2.915 us after reset, rng 2 band 213 landing 3.703 units (loop: integral 3.500, rc 128, guard 2)"

    def test_known_answer(self):
        self.assertEqual(logic.search_summary([self.A, "N = 8 clk_out 2.4 GHz (64 edges)", self.B]),
                         ([5.584, 3.703], 2.915, 2))

    def test_worst_in_both_orders(self):
        self.assertEqual(logic.search_summary([self.B, self.A])[1], 2.915)
        self.assertEqual(logic.search_summary([self.A, self.B])[1], 2.915)

    def test_negative_landing_read(self):
        self.assertEqual(logic.search_summary([self.A.replace("landing 5.584", "landing -1.250")])[0], [-1.25])

    def test_no_search_lines(self):
        self.assertEqual(logic.search_summary(["N = 8 clk_out 2.4 GHz"]), ([], None, 0))

    def test_line_without_guard_fails(self):
        with self.assertRaises(ValueError):
            logic.search_summary([self.A.replace(", guard 0", "")])

    def test_garbled_time_fails(self):
        with self.assertRaises(ValueError):
            logic.search_summary([self.A.replace("2.422", "2,422")])


class AcqsignSummary(unittest.TestCase):
    L8 = "N = 8 locked by cycle 30 from 26 of 42 starts, worst 36 cycles"
    L15 = "N = 15 locked by cycle 30 from 22 of 42 starts, worst 40 cycles"

    def test_known_answer(self):
        self.assertEqual(logic.acqsign_summary([self.L8, "N = 8 landing 3.0, lock cycle ...", self.L15]), (48, 84, 40))

    def test_worst_in_both_orders(self):
        self.assertEqual(logic.acqsign_summary([self.L15, self.L8])[2], 40)
        self.assertEqual(logic.acqsign_summary([self.L8, self.L15])[2], 40)

    def test_no_lines(self):
        self.assertEqual(logic.acqsign_summary(["N = 8 clk_out 2.4 GHz"]), (0, 0, None))

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            logic.acqsign_summary(["N = 8 locked by cycle 30 from many of 42 starts, worst 36 cycles"])

    def test_more_locked_than_starts_fails(self):
        with self.assertRaises(ValueError):
            logic.acqsign_summary(["N = 8 locked by cycle 30 from 43 of 42 starts, worst 36 cycles"])


class ScaledParams(unittest.TestCase):
    def test_ring_frequencies_scaled_and_nothing_else(self):
        with tempfile.TemporaryDirectory() as d:
            src, dst = os.path.join(d, "a.txt"), os.path.join(d, "b.txt")
            with open(src, "w") as f:
                f.write("# source\nring_i0_ua 10\nring_f0_ghz 2.0\nring_i1_ua 20\nring_f1_ghz 3.5\nring_k 0.7\n")
            logic.scaled_params(src, dst, 0.3)
            lines = open(dst).read().splitlines()
            self.assertTrue(lines[0].startswith("#"))
            vals = dict(l.split() for l in lines[1:])
            self.assertAlmostEqual(float(vals["ring_f0_ghz"]), 0.6)
            self.assertAlmostEqual(float(vals["ring_f1_ghz"]), 1.05)
            self.assertEqual(vals["ring_i1_ua"], "20")
            self.assertEqual(vals["ring_k"], "0.7")

    def test_a_file_without_ring_points_fails(self):
        with tempfile.TemporaryDirectory() as d:
            src, dst = os.path.join(d, "a.txt"), os.path.join(d, "b.txt")
            with open(src, "w") as f:
                f.write("# source\nring_k 0.7\n")
            with self.assertRaises(ValueError):
                logic.scaled_params(src, dst, 3.0)


if __name__ == "__main__":
    unittest.main()


class ListedMisses(unittest.TestCase):
    LATE = "CHECK FAIL acqsign: N = 8, landing 3.0 (3.012), start -130 ps: lock at cycle 33 at 3655.4 ns\n"
    OTHER = "CHECK FAIL acqsign: landing 3.0, start -130 ps: lock dropped\n"

    def read(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as f:
            f.write(text)
        try:
            return logic.read_misses(f.name)
        finally:
            os.unlink(f.name)

    def test_a_listed_start_is_a_miss(self):
        listed = self.read("# corner N landing start\ntt 8 3.0 -130   # 33\n")
        self.assertEqual(logic.split_misses("acqsign", "tt", self.LATE, listed), ([self.LATE[11:-1]], []))

    def test_another_corner_or_start_is_a_failure(self):
        for row in ("ss_hot 8 3.0 -130\n", "tt 8 3.0 130\n", "tt 15 3.0 -130\n", "tt 8 4.5 -130\n"):
            miss, other = logic.split_misses("acqsign", "tt", self.LATE, self.read(row))
            self.assertEqual((miss, len(other)), ([], 1), row)

    def test_a_dropped_lock_is_never_a_miss(self):
        listed = self.read("tt 8 3.0 -130\n")
        miss, other = logic.split_misses("acqsign", "tt", self.LATE + self.OTHER, listed)
        self.assertEqual((len(miss), len(other)), (1, 1))

    def test_only_the_acqsign_case_has_misses(self):
        listed = self.read("tt 8 3.0 -130\n")
        self.assertEqual(logic.split_misses("sweep", "tt", self.LATE, listed)[0], [])

    def test_a_garbled_list_fails(self):
        for text in ("tt 8 3.0\n", "nokit 8 3.0 -130\n", "tt eight 3.0 -130\n"):
            with self.assertRaises(ValueError):
                self.read(text)
