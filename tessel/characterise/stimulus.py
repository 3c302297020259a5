"""Straight-ramp input waveforms built edge by edge, in ns and V."""
from .simulate import Case

INIT_SLEW_NS = 0.05


class Drive:
    def __init__(self, vdd, thresholds, levels):
        self.vdd = vdd
        self.span = thresholds["slew_upper"] - thresholds["slew_lower"]
        self.derate = thresholds["slew_derate"]
        self.level = dict(levels)
        self.points = {pin: [(0.0, vdd * level)] for pin, level in levels.items()}
        self.initial = {}

    def hold(self, nets, **inputs):
        """Start from the operating point with these nets of the cell at these levels (0 or 1) and
        the inputs, which have no edge yet, at these first levels, as after an unbounded hold."""
        for pin, level in inputs.items():
            if len(self.points[pin]) > 1:
                raise ValueError("%s already has an edge, so its first level is set" % pin)
            self.points[pin] = [(0.0, level * self.vdd)]
            self.level[pin] = level
        for net, level in nets.items():
            if level not in (0, 1):
                raise ValueError("stored level of %s is %r, not 0 or 1" % (net, level))
            self.initial[net] = level * self.vdd

    def full(self, slew):
        """0 to 100% time of the ramp whose measured slew is the table's index."""
        return slew / self.derate / self.span

    def _append(self, pin, points):
        last = self.points[pin][-1][0]
        if points[0][0] <= last:
            raise ValueError("edge of %s at %.4g ns overlaps the one before" % (pin, points[0][0]))
        self.points[pin].extend(points)

    def edge(self, pin, t50, slew=INIT_SLEW_NS):
        """Switch pin with its 50% point at t50; returns the end of the ramp."""
        half = self.full(slew) / 2
        old = self.level[pin]
        self._append(pin, [(t50 - half, old * self.vdd), (t50 + half, (1 - old) * self.vdd)])
        self.level[pin] = 1 - old
        return t50 + half

    def set(self, pin, level, t50, slew=INIT_SLEW_NS):
        """Drive pin to level; an unchanged level still adds its two points, so every side state
        of one run gives the same point count."""
        if self.level[pin] != level:
            return self.edge(pin, t50, slew)
        half = self.full(slew) / 2
        v = level * self.vdd
        self._append(pin, [(t50 - half, v), (t50 + half, v)])
        return t50 + half

    def pulse(self, pin, t50, width, slew):
        """Pulse of the given 50%-to-50% width; ramps that would overlap meet at a clipped apex."""
        full = self.full(slew)
        old = self.level[pin]
        far = 1 - old
        start = t50 - full / 2
        if width >= full:
            points = [(start, old), (t50 + full / 2, far), (t50 + width - full / 2, far),
                      (t50 + width + full / 2, old)]
        else:
            apex = t50 + width / 2
            height = 0.5 + width / 2 / full
            peak = old + (far - old) * height
            points = [(start, old), (apex, peak), (apex + 1e-4, peak), (t50 + width + full / 2, old)]
        self._append(pin, [(t, v * self.vdd) for t, v in points])
        return points[-1][0]

    def case(self, loads_pf, end_ns, tstep_ps=10.0, info=None):
        """The run lasts a little past end_ns, so that windows ending there lie inside it."""
        tstop_ns = end_ns + 0.05
        waves = {pin: [(t * 1e-9, v) for t, v in pts] for pin, pts in self.points.items()}
        for pin, pts in waves.items():
            if pts[-1][0] >= tstop_ns * 1e-9:
                raise ValueError("%s still moves at the end of the run" % pin)
        loads = {pin: c * 1e-12 for pin, c in loads_pf.items()}
        return Case(waves, loads, tstop_ns * 1e-9, tstep_ps * 1e-12, dict(info or {}), initial=dict(self.initial))
