# ------------------------------------------------------------------------------
# case.py  Recorded checks and helpers shared by the cocotb cases
# ------------------------------------------------------------------------------

import os

from llaclk import bringup, cosim


class Case:
    """Checks of one case, recorded for the bench and raised at the end."""

    def __init__(self, name):
        self.name = name
        self.failed = []
        self.notes = {}

    def expect(self, condition, text):
        if not condition:
            self.failed.append(text)
        return condition

    def note(self, **values):
        self.notes.update(values)

    def finish(self):
        cosim.record(self.name, passed=not self.failed, failed=self.failed, **self.notes)
        assert not self.failed, f"{self.name}: " + "; ".join(self.failed)


def parameters():
    return cosim.load_parameters()


def library():
    """The compiled bring-up library that the bench names."""
    path = os.environ.get(bringup.LIBRARY_ENV)
    if not path:
        raise cosim.CosimError(f"{bringup.LIBRARY_ENV} is not set")
    return bringup.Library(path)


def nearest_band(p):
    """Band nearest the target at the preset vtune, as a clean search ends."""
    return min(range(32), key=lambda code: abs(p.tuning.frequency(code, p.vmid)
                                               - cosim.F_TARGET))


def states(plant, after=0.0):
    return [value for time, value in plant.history("state") if time >= after]


def entries(plant, state, after=0.0):
    return sum(1 for value in states(plant, after) if value == state)
