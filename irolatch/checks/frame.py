"""Command-line frame of the own checks."""

import argparse
import sys


def counted(number, noun):
    """A count with its noun, plural where needed."""
    return f"{number} {noun}" + ("" if number == 1 else "s")


class Parser(argparse.ArgumentParser):
    """Argument parser whose usage errors fail the check with exit 1."""

    def __init__(self, say, **options):
        super().__init__(**options)
        self.say = say

    def error(self, message):
        self.print_usage(sys.stderr)
        self.say(f"FAIL: {message}")
        sys.exit(1)


def verdict(say, problems, passed="PASS"):
    """Print each problem and the last line; return the exit code."""
    for problem in problems:
        say(f"failing: {problem}")
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        say(f"FAIL: {problems[0]}{more}")
        return 1
    say(passed)
    return 0


def guarded(say, run, module_error=None):
    """Run a check, failing it on a missing klayout module or a crash."""
    if module_error is not None:
        say(f"FAIL: the klayout Python module is missing ({module_error})")
        return 1
    try:
        return run()
    except SystemExit:
        raise
    except Exception as error:  # a crash must fail the check, never pass it
        say(f"FAIL: the check crashed ({type(error).__name__}: {error})")
        return 1
