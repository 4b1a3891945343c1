"""Power-down and power-on reset sequences for the wake-up counter bench, with clk_raw from the oscillator's figures."""

from dataclasses import dataclass, field

CYCLES = 8              # clk_raw rising edges counted after release, by the architecture
GUARD_PS = 200          # por is never released this close to a clk_raw rising edge
MARGIN_PS = 100         # a run ends at least this far from the expected wake-up


@dataclass(frozen=True)
class Clock:
    corner: str
    code: int
    start_ns: float
    period_ns: float
    jitter_ps: float


@dataclass
class Case:
    release_ps: int     # both pd and por low from here
    wake_ps: int        # falling edge after the CYCLES-th rising edge
    stop_ps: int        # the next reset is asserted here
    source: tuple       # signals asserted at stop_ps, in order


@dataclass
class Schedule:
    events: list = field(default_factory=list)   # (time_ps, signal, value)
    cases: list = field(default_factory=list)
    end_ps: int = 0


class Oscillator:
    """Edges of clk_raw within one pd-low interval: the first rise start_ns after release, then one
    period drawn for each cycle with the rms period jitter, high for half of it."""

    def __init__(self, clock, release_ps, rng):
        self.clock = clock
        self.rng = rng
        self.edges = []                  # (rise_ps, fall_ps)
        self.next_rise = release_ps + round(clock.start_ns * 1000)

    def _extend(self):
        period = self.clock.period_ns * 1000 + self.rng.gauss(0.0, self.clock.jitter_ps)
        rise = self.next_rise
        self.edges.append((rise, rise + round(period / 2)))
        self.next_rise = rise + round(period)

    def rises_after(self, time_ps, count):
        while sum(1 for rise, _ in self.edges if rise > time_ps) < count:
            self._extend()
        return [edge for edge in self.edges if edge[0] > time_ps][:count]

    def covering(self, time_ps):
        """Edges up to time_ps, generated as needed."""
        while self.next_rise <= time_ps:
            self._extend()
        return self.edges

    def clear_of_rises(self, time_ps):
        """The earliest time at or after time_ps that is more than GUARD_PS from every rising edge."""
        for rise, _ in self.covering(time_ps + GUARD_PS + 1):
            if abs(rise - time_ps) <= GUARD_PS:
                time_ps = rise + GUARD_PS + 1
        return time_ps

    def stop(self, time_ps):
        """Clock events before the oscillator is stopped at time_ps. A high pulse in flight is cut."""
        events = []
        for rise, fall in self.covering(time_ps):
            if rise >= time_ps:
                break
            events.append((rise, "clk_raw", 1))
            events.append((min(fall, time_ps), "clk_raw", 0))
        return events


def hold_ps(rng):
    """Time a reset input stays asserted: half of them short pulses, the rest long."""
    if rng.random() < 0.5:
        return round(rng.uniform(300, 3000))
    return round(rng.uniform(3000, 80000))


def build(clock, cases, rng):
    """A schedule of `cases` releases, each but the last ended by pd, por or both at a random time.

    A quarter of the cases are interrupted before the expected wake-up. Every release of por falls
    outside GUARD_PS of a clk_raw rising edge, where the count would gain or lose one cycle.
    """
    schedule = Schedule()
    events = schedule.events
    events += [(0, "pd", 1), (0, "por", 1), (0, "clk_raw", 0)]
    asserted = ["pd", "por"]
    oscillator = None
    time = 0

    for index in range(cases):
        rng.shuffle(asserted)
        for name in asserted:
            time += hold_ps(rng)
            if name == "por" and oscillator is not None:
                time = oscillator.clear_of_rises(time)
            events.append((time, name, 0))
            if name == "pd":
                oscillator = Oscillator(clock, time, rng)
        release = time

        edges = oscillator.rises_after(release, CYCLES)
        wake = edges[-1][1]
        period = round(clock.period_ns * 1000)
        last = index == cases - 1
        if last:
            stop = wake + 3 * period
        elif rng.random() < 0.25:
            stop = round(rng.uniform(release + 1, wake - MARGIN_PS))
        else:
            stop = round(rng.uniform(wake + MARGIN_PS, wake + 6 * period))

        if last:
            events += oscillator.stop(stop)
            schedule.end_ps = stop
            schedule.cases.append(Case(release, wake, stop, ()))
            break

        asserted = rng.choice([["pd"], ["por"], ["pd", "por"], ["por", "pd"]])
        schedule.cases.append(Case(release, wake, stop, tuple(asserted)))
        time = stop
        for index, name in enumerate(asserted):
            if index:
                time += round(rng.uniform(0, 20000))
            events.append((time, name, 1))
            if name == "pd":
                events += oscillator.stop(time)
                oscillator = None

    events.sort(key=lambda event: event[0])
    return schedule
