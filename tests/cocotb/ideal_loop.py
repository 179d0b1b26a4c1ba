# ------------------------------------------------------------------------------
# ideal_loop.py  Ideal and dead stand-ins for the loop model
# ------------------------------------------------------------------------------

F_REF         = 100e6
DIVIDE        = 24
F_CENTRE      = 2.40e9
BAND_STEP     = 0.0054         # relative frequency step per code
RELEASE_DELAY = 0.3e-9
ALIGN_DELAY   = 10e-12         # divider edge after the reference edge once armed
WATCHDOG      = 15e-9


class IdealLoop:
    """A loop that locks on its first armed reference edge.

    It has the methods of model.Loop that the plant calls. Disarmed, the VCO
    runs at its band frequency. Armed, each divider edge follows a reference
    edge by ALIGN_DELAY, and a reference edge missing for WATCHDOG sets hold.
    """

    def __init__(self, time=0.0, code=16, offset_steps=0.0):
        self.parameters = None
        self.time = time
        self.code = code
        self.offset = offset_steps
        self.arm = True
        self.preset = False
        self.lock = False
        self.div_rst = False
        self.hold = False
        self.up = False
        self.dn = False
        self.vtune = 0.9
        self._last_divider = time
        self._last_reference = None
        self._release = None

    @property
    def frequency(self):
        return F_CENTRE * (1.0 + BAND_STEP * (16 - self.code - self.offset))

    def controls(self, time, band=None, preset=None, arm=None, lock=None, div_rst=None):
        self.time = max(self.time, time)
        if band is not None:
            self.code = band
        if preset is not None:
            self.preset = bool(preset)
        if lock is not None:
            self.lock = bool(lock)
        if arm is not None:
            self.arm = bool(arm)
            if not self.arm:
                self.hold = False
        if div_rst is not None:
            if div_rst:
                self.div_rst = True
                self._release = None
            elif self.div_rst:
                self.div_rst = False
                self._release = time + RELEASE_DELAY
        self._watchdog()

    def reference_edge(self, time):
        self.time = max(self.time, time)
        self._last_reference = time

    def _watchdog(self):
        if self.arm and self._last_reference is not None \
                and self.time - self._last_reference > WATCHDOG:
            self.hold = True

    def next_change(self):
        if self.hold or not self.arm or self._last_reference is None:
            return None
        return self._last_reference + WATCHDOG + 1e-12

    def next_divider_edge(self):
        if self.div_rst:
            return None
        if self._release is not None:
            return self._release
        if self.arm and self._last_reference is not None \
                and self.time - self._last_reference < 0.5 / F_REF:
            edge = self._last_reference + ALIGN_DELAY
            if edge <= self._last_divider + 0.5 / F_REF:
                edge += 1.0 / F_REF
            return edge
        period = DIVIDE / self.frequency
        edge = self._last_divider + period
        while edge <= self.time:
            edge += period
        return edge

    def divider_edge(self, time):
        self.time = max(self.time, time)
        self._last_divider = time
        self._release = None
        self._watchdog()


class DeadLoop(IdealLoop):
    """A loop whose VCO never starts, so clk_div never runs."""

    def next_divider_edge(self):
        return None

    def next_change(self):
        return None
