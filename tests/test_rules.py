"""Tests of layout/rules.py on small GDS cases."""

import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import rules  # noqa: E402
import rules_cases  # noqa: E402


def fired(path):
    return {rule for rule, count, _ in rules.check(path) if count}


class Cases(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="rules_cases_")
        cls.written = rules_cases.write(cls.folder)

    def test_each_case_fires_its_rule_alone(self):
        for path, rule in self.written:
            with self.subTest(case=os.path.basename(path)):
                self.assertEqual(fired(path), set() if rule is None else {rule})

    def test_exit_code_follows_findings(self):
        clean = [path for path, rule in self.written if rule is None]
        dirty = [path for path, rule in self.written if rule is not None]
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(rules.main(clean), 0)
            self.assertEqual(rules.main(clean[:1] + dirty[:1]), 1)
            self.assertEqual(rules.main(dirty[:1] + clean[:1]), 1)


class Inputs(unittest.TestCase):

    def test_missing_file_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(rules.main([os.path.join(tempfile.mkdtemp(), "absent.gds")]), 2)
        with self.assertRaises(rules.RuleError):
            rules.check("/nonexistent/absent.gds")

    def test_garbled_file_fails(self):
        path = os.path.join(tempfile.mkdtemp(), "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58 not a stream file")
        with self.assertRaises(rules.RuleError):
            rules.check(path)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(rules.main([path]), 2)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"rules tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or not result.testsRun else 0)
