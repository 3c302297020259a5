"""Characterisation description of dh_hitlatch: arcs, side states, constraint and width pins, leakage states."""
from itertools import product

from tessel.characterise.characterise import CONSTRAINT_SLEWS_NS
from tessel.characterise.plan import QUIET_NS, Plan

# the kit's constraint grid with the middle of its first slew interval
SPLIT_SLEWS_NS = [0.0186, 0.26748, 0.51636, 1.263, 2.5074]


class HitLatch(Plan):
    cell = "dh_hitlatch"
    inputs = ["HIT", "CLR"]
    outputs = ["P"]
    clocks = ["HIT"]
    function = {"P": "IQ"}
    ff = {"clocked_on": "HIT", "next_state": "1", "clear": "CLR"}
    # input edges that switch no output: (pin, when, rise key, fall key)
    passive = [("HIT", "P", "HIT", "HIT"), ("HIT", "!P", None, "HIT"), ("CLR", "!P", "CLR", "CLR")]

    # Removal bends along the HIT slew in the kit's first slew interval, and recovery along the CLR
    # slew, by more than the between-points allowance, so each takes that interval's middle as well.
    constraint_grid = {
        ("CLR", "HIT", "recovery_rising"): (SPLIT_SLEWS_NS, CONSTRAINT_SLEWS_NS),
        ("CLR", "HIT", "removal_rising"): (CONSTRAINT_SLEWS_NS, SPLIT_SLEWS_NS),
    }
    # the middle of removal's grid cell of CLR 0.51636 to 1.263 ns and HIT 0.0186 to 0.51636 ns
    between_points = {
        ("CLR", "HIT", "removal_rising", "fall_constraint"): {"typ_1p20V_25C": [(0.88968, 0.26748)]},
    }

    def _cleared(self, d, t):
        d.edge("CLR", t)
        d.edge("CLR", t + self.pace)
        return t + 2 * self.pace

    def arcs(self):
        """Delay arcs: (key, related pin, output, output rising, timing type, sense, when, sides)."""
        return [
            ("hit_p", "HIT", "P", [True], "rising_edge", "non_unate", None, [None]),
            ("clr_p", "CLR", "P", [False], "clear", "negative_unate", None, [0, 1]),
        ]

    def arc_case(self, key, side, slew, load):
        p = self.pace
        if key == "hit_p":
            d = self.drive(HIT=0, CLR=0)
            t = self._cleared(d, 0.3)
            full = d.full(slew)
            rec, end = self.event(d, "HIT", t + full / 2 + QUIET_NS, slew, load, "P", True, "hit_p")
            return d.case({"P": load}, end, self.step_ps(load), {"events": [rec], "expect": {"P": 1}})
        if key == "clr_p":
            d = self.drive(HIT=0, CLR=0)
            t = self._cleared(d, 0.3)
            d.edge("HIT", t)
            d.set("HIT", side, t + p)
            t += 2 * p
            full = d.full(slew)
            rec, end = self.event(d, "CLR", t + full / 2 + QUIET_NS, slew, load, "P", False, "clr_p")
            return d.case({"P": load}, end, self.step_ps(load), {"events": [rec], "expect": {"P": 0}})
        raise KeyError(key)

    def pin_cases(self, slew):
        """Input edges that switch no output: their energy and charge."""
        p = self.pace
        cases = []
        d = self.drive(HIT=0, CLR=0)
        t = self._cleared(d, 0.3)
        d.edge("HIT", t)
        d.edge("HIT", t + p)
        t += 2 * p
        full = d.full(slew)
        first, end = self.event(d, "HIT", t + full / 2 + QUIET_NS, slew, 0.0, key="HIT")
        second, end = self.event(d, "HIT", end + full / 2 + QUIET_NS, slew, 0.0, key="HIT")
        cases.append(d.case({"P": 0.0}, end, 5.0, {"events": [first, second], "expect": {"P": 1}}))
        d = self.drive(HIT=0, CLR=0)
        t = self._cleared(d, 0.3)
        first, end = self.event(d, "CLR", t + full / 2 + QUIET_NS, slew, 0.0, key="CLR")
        second, end = self.event(d, "CLR", end + full / 2 + QUIET_NS, slew, 0.0, key="CLR")
        cases.append(d.case({"P": 0.0}, end, 5.0, {"events": [first, second], "expect": {"P": 0}}))
        return cases

    def leakage_states(self):
        return [dict(HIT=h, CLR=c, P=q) for h, c, q in product([0, 1], [0, 1], [0, 1]) if not (c and q)]

    def leakage_case(self, state):
        p = self.pace
        d = self.drive(HIT=0, CLR=0)
        t = 0.3
        if state["CLR"]:
            d.set("HIT", state["HIT"], t)
            d.edge("CLR", t + p)
            t += 2 * p
        elif state["P"]:
            t = self._cleared(d, t)
            d.edge("HIT", t)
            d.set("HIT", state["HIT"], t + p)
            t += 2 * p
        else:
            d.set("HIT", state["HIT"], t)
            t = self._cleared(d, t + p)
        return self._leakage(d, t, {"P": state["P"]})

    def constraints(self):
        """(pin, related, timing type, [(constraint kind, expected output, sides)])."""
        return [
            ("CLR", "HIT", "recovery_rising", [("fall_constraint", [None])]),
            ("CLR", "HIT", "removal_rising", [("fall_constraint", [None])]),
        ]

    def widths(self):
        """(pin, [(constraint kind, sides)]) for min_pulse_width."""
        return [("HIT", [("rise_constraint", [None]), ("fall_constraint", [None])]),
                ("CLR", [("rise_constraint", [0, 1])])]

    def constraint_case(self, pin, related, kind, direction, side, x, span, con_slew, rel_slew):
        lo, hi = span
        d = self.drive(HIT=0, CLR=1)
        fc, fr = d.full(con_slew), d.full(rel_slew)
        if kind == "recovery_rising":
            tc = 0.3 + hi + fc / 2 + fr / 2
            d.edge("CLR", tc - x, con_slew)
            d.edge("HIT", tc, rel_slew)
            end = max(tc + fr / 2, tc - x + fc / 2) + 1.5 * self.pace
            return d.case({"P": 0.0}, end, 10.0, {"expect": {"P": 1}})
        if kind == "removal_rising":
            tc = 0.3 - lo + fc / 2 + fr / 2
            d.edge("HIT", tc, rel_slew)
            d.edge("CLR", tc + x, con_slew)
            end = max(tc + fr / 2, tc + x + fc / 2) + 1.5 * self.pace
            return d.case({"P": 0.0}, end, 10.0, {"expect": {"P": 0}})
        raise KeyError(kind)

    def width_case(self, pin, direction, side, x, slew):
        p = self.pace
        d = self.drive(HIT=0, CLR=0)
        full = d.full(slew)
        if pin == "HIT" and direction == "rise_constraint":
            t = self._cleared(d, 0.3)
            expect = 1
        elif pin == "HIT":
            d.edge("HIT", 0.3)
            t = self._cleared(d, 0.3 + p)
            expect = 1
        else:
            t = self._cleared(d, 0.3)
            d.edge("HIT", t)
            d.set("HIT", side, t + p)
            t += 2 * p
            expect = 0
        end = d.pulse(pin, t + full / 2 + QUIET_NS, x, slew) + 1.5 * p
        return d.case({"P": 0.0}, end, 10.0, {"expect": {"P": expect}})


PLAN = HitLatch
