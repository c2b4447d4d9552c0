"""Trim search."""

import math
import numbers

BASE_UNITS = 64
CODES = 64
SETTLE = 48
TRIAL_WAIT = 2
BAND_WAIT = 8
VERIFY_WAIT = 8

STEP_CODES = 4
TARGET_LIMIT = (1 << 18) - 1
COUNT_LIMIT = (1 << 17) - 1


def tolerance(target):
    return 2 + (target >> 13)


def target_count(f_in, ratio, window_cycles, f_ref):
    return round(f_in / (2 * ratio) * window_cycles / f_ref)


def window_count(f_half, window_cycles, f_ref):
    """Rising edges of clk_half at f_half in a window of window_cycles reference cycles."""
    if not math.isfinite(f_half) or f_half < 0:
        raise ValueError(f"clk_half frequency must be finite and not negative, got {f_half}")
    return math.floor(f_half * window_cycles / f_ref)


def _read(count):
    """Count as the counter reads it: its upper 14 bits hold at all ones, and then it reads all ones."""
    return COUNT_LIMIT if count >= COUNT_LIMIT & ~7 else count


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{what} must be an integer, got {value!r}")
    if value < 0:
        raise ValueError(f"{what} must not be negative, got {value}")
    return int(value)


class TrimSearch:
    """ilfd_trim's search, driven one window count at a time.

    request() names the (band, code) to count next, and report(count) gives
    that window's count of clk_half rising edges.
    """

    def __init__(self, target):
        self.target = _count(target, "target")
        if self.target > TARGET_LIMIT:
            raise ValueError(f"target {target} does not fit the 18-bit target port")
        self.band = 0
        self.code = 0
        self.floor = None
        self.predicted = None
        self.trials = []
        self.done = False
        self._pending = None
        self._floor_step = True
        self._low = 0
        self._kept = None
        self._high = None
        self._high_count = None

    def request(self):
        if self.done:
            return None
        self._pending = (self.band, self.code)
        return self._pending

    def report(self, count):
        if self._pending is None:
            raise ValueError("no window count was requested")
        count = _read(_count(count, "window count"))
        band, code = self._pending
        self._pending = None
        if self._floor_step:
            self.trials.append((band, code, count, None))
            self._floor_done(count)
        else:
            self._trial_done(count)

    # Floor and band
    def _floor_done(self, count):
        if self.band == 0 and count > self.target:
            self.band = 1
            return
        self._floor_step = False
        self.floor = count
        self._low = 0
        self._kept = count
        self._high = None
        self.predicted = self._predict(count)
        self.code = max(self.predicted - 2, 1)

    # Largest code whose linear prediction stays at or below the target
    def _predict(self, floor):
        predicted = 0
        for code in range(CODES):
            if floor * (BASE_UNITS + code) <= self.target * BASE_UNITS:
                predicted = code
        return predicted

    # A count below the floor or the kept count is taken as too fast, because
    # a chain that misses edges reads slow
    def _plausible(self, count):
        return count >= self.floor and count >= self._kept

    def _trial_done(self, count):
        kept = self._plausible(count) and count < self.target
        self.trials.append((self.band, self.code, count, kept))
        if kept:
            self._low = self.code
            self._kept = count
        else:
            self._high = self.code
            self._high_count = count

        # Step up until a count reaches the target, then bisect the last step
        if self._high is None:
            if self._low == CODES - 1:
                self._finish()
            else:
                self.code = min(self._low + STEP_CODES, CODES - 1)
        elif self._high - self._low >= 2:
            self.code = (self._low + self._high) // 2
        else:
            self._finish()

    # Keep the nearer of low and low + 1
    def _finish(self):
        self.code = self._low
        if self._high == self._low + 1 and self._plausible(self._high_count):
            if abs(self._high_count - self.target) < abs(self._kept - self.target):
                self.code = self._high
        self.done = True

    def verify_codes(self):
        if not self.done:
            raise ValueError("the search has not ended")
        neighbour = CODES - 2 if self.code == CODES - 1 else self.code + 1
        return self.code, neighbour

    def verify(self, count_code, count_neighbour):
        """Return (ready, error) from the two verify windows, counted with injection on."""
        if not self.done:
            raise ValueError("the search has not ended")
        limit = tolerance(self.target)
        counts = [_read(_count(value, "verify count"))
                  for value in (count_code, count_neighbour)]
        ready = all(abs(value - self.target) <= limit for value in counts)
        return ready, not ready


def search(counts, target):
    """Run a TrimSearch to its end, with counts(band, code) giving each window's count."""
    trim = TrimSearch(target)
    while (wanted := trim.request()) is not None:
        trim.report(counts(*wanted))
    return trim
