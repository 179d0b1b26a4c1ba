# ------------------------------------------------------------------------------
# conftest.py  Import path for the llaclk package
# ------------------------------------------------------------------------------

import pathlib
import sys

PYTHON = pathlib.Path(__file__).resolve().parent.parent / "python"
if str(PYTHON) not in sys.path:
    sys.path.insert(0, str(PYTHON))
