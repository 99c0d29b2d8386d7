#-------------------------------------------------------------------------------
# casefiles.py  test cases read from tests/cases
#-------------------------------------------------------------------------------
import os

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read().splitlines()


def replace(lines, old, new):
    """The case with one line changed (new = None drops it)."""
    if old not in lines:
        raise AssertionError(f"case has no line '{old}'")
    return [new if line == old else line for line in lines if not (line == old and new is None)]
