#!/usr/bin/env python3
"""Run every tests/test_*.py and print "N passed, N failed".

A skip, an expected failure or an unexpected success counts as failed, and
so does a run that finds no tests; any of these gives a non-zero exit.
"""

import sys
import unittest
from pathlib import Path


def main():
    folder = Path(__file__).resolve().parent
    suite = unittest.defaultTestLoader.discover(str(folder), pattern="test_*.py", top_level_dir=str(folder))
    result = unittest.TextTestRunner(verbosity=1).run(suite)

    outcomes = result.failures + result.errors + result.skipped + result.expectedFailures
    tests = [test for test, _ in outcomes] + result.unexpectedSuccesses
    failed = len({getattr(test, "test_case", test).id() for test in tests})
    passed = max(result.testsRun - failed, 0)
    print(f"{passed} passed, {failed} failed")
    return 0 if result.testsRun > 0 and failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
