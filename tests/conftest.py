"""The tests need ngspice on PATH and the sky130A kit under $PDK_ROOT.

Without either the session stops at its start with one line naming what is
missing, and a non-zero status: a missing tool fails the run, and no test is
skipped for it.
"""

import shutil

import pytest

from pecdac.core import models

STATUS = pytest.ExitCode.TESTS_FAILED


def missing_tools():
    missing = []
    if shutil.which("ngspice") is None:
        missing.append("ngspice is not on PATH")
    try:
        models.library_path()
    except models.ModelError as error:
        missing.append(str(error))
    return missing


@pytest.hookimpl(tryfirst=True)
def pytest_collection(session):
    # The session's first step. pytest.exit from pytest_sessionstart would print the message twice, on stdout and
    # on stderr; from here pytest prints it once.
    missing = missing_tools()
    if missing:
        pytest.exit("the tests cannot run: " + "; ".join(missing), returncode=STATUS)
