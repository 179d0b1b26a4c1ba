# ------------------------------------------------------------------------------
# conftest.py  Import path for the llaclk package
# ------------------------------------------------------------------------------

import pathlib
import sys

PYTHON = pathlib.Path(__file__).resolve().parent.parent / "python"
if str(PYTHON) not in sys.path:
    sys.path.insert(0, str(PYTHON))


# ------------------------------------------------------------------------------
# Tank start state
# ------------------------------------------------------------------------------

import pytest  # noqa: E402


@pytest.fixture(autouse=True)
def fixed_start_state(monkeypatch):
    """Decks built here take a fixed tank start instead of simulating one."""
    from llaclk import vco
    monkeypatch.setattr(vco, "start_state", lambda corner, level=None: vco.StartState(0.61, 0.70))
