from quillo.waveform import MeasurementError


class FlipSearch:
    """Bisection of a comparator's flip on the ramp's delay, one evaluation per transient.

    Both ends of the bracket are evaluated first. While they give one decision the bracket doubles
    about its centre, and the search then halves it until it is as narrow as without the widening. Once the search is finished it keeps asking for its last point, whose repeat
    must give the same answer.
    """

    def __init__(self, low, high, steps, widenings=3):
        self.low, self.high = low, high
        self.resolution = (high - low) / 2 ** steps * 1.001
        self.steps, self.widenings = steps, widenings
        self.results = {}
        self.halvings = 0
        self.last = None
        self.repeats = []

    def next_delay(self):
        for end in (self.low, self.high):
            if end not in self.results:
                return end
        while not self.finished:
            middle = 0.5 * (self.low + self.high)
            if middle not in self.results:
                return middle
            self._halve(middle, self.results[middle])
        return self.last

    def _halve(self, delay, decision):
        if decision == self.results[self.low]:
            self.low = delay
        else:
            self.high = delay
        self.halvings += 1

    def record(self, delay, decision):
        if delay in self.results:
            if self.results[delay] != decision:
                self.repeats.append((delay, self.results[delay], decision))
            return
        self.results[delay] = decision
        self.last = delay
        low_result, high_result = self.results.get(self.low), self.results.get(self.high)
        if low_result is None or high_result is None:
            return
        if delay not in (self.low, self.high):
            self._halve(delay, decision)
        elif low_result == high_result:
            if self.widenings == 0:
                raise MeasurementError(f"no flip between {self.low} and {self.high}")
            self.widenings -= 1
            span = self.high - self.low
            self.low, self.high = self.low - span / 2, self.high + span / 2

    @property
    def finished(self):
        return self.halvings >= self.steps and self.high - self.low <= self.resolution

    def flip_delay(self):
        """The flip's delay, halfway across the final bracket."""
        if not self.finished:
            raise MeasurementError("the search has not finished")
        return 0.5 * (self.low + self.high)
