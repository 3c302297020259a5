"""Stimulus plans of dh_hitlatch and dh_cntbit: arcs, pins, leakage states and constraints."""
from itertools import product

from .stimulus import Drive

QUIET_NS = 0.4
LEAKAGE_SETTLE_NS = 3000.0
LEAKAGE_WINDOW_NS = 500.0


class Plan:
    """Times scale with pace, which is longer at the slow corner."""

    def __init__(self, vdd, thresholds, pace):
        self.vdd = vdd
        self.thresholds = thresholds
        self.pace = pace

    def drive(self, **levels):
        return Drive(self.vdd, self.thresholds, levels)

    def step_ps(self, load_pf):
        """Time step that resolves the output edge: about an eighth of its expected slew."""
        return min(25.0, max(5.0, (20.0 + 4000.0 * load_pf) / 8))

    def settle(self, load_pf):
        return self.pace * (0.8 + 12.0 * load_pf)

    def _leakage(self, d, t, expect):
        """Hold the state long enough for the slow tail of the supply current to settle."""
        end = t + LEAKAGE_SETTLE_NS
        case = d.case({pin: 0.0 for pin in expect}, end, 1000.0,
                      {"leak_window": (end - LEAKAGE_WINDOW_NS, end), "expect": expect})
        case.gear = True
        return case

    def event(self, d, pin, t50, slew, load_pf, out=None, out_rising=None, key=None):
        """Apply one measured edge and return its record and the time when the cell has settled."""
        full = d.full(slew)
        rising = d.level[pin] == 0
        d.edge(pin, t50, slew)
        end = t50 + full / 2 + self.settle(load_pf)
        record = {"pin": pin, "rising": rising, "t50": t50, "start": t50 - full / 2,
                  "end": end, "out": out, "out_rising": out_rising, "key": key}
        return record, end


# dh_hitlatch: HIT CLR P

class HitLatch(Plan):
    cell = "dh_hitlatch"
    inputs = ["HIT", "CLR"]
    outputs = ["P"]
    clocks = ["HIT"]
    function = {"P": "IQ"}
    ff = {"clocked_on": "HIT", "next_state": "1", "clear": "CLR"}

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


# dh_cntbit: CNT SI SCK SHIFT Q

class CountBit(Plan):
    cell = "dh_cntbit"
    inputs = ["CNT", "SI", "SCK", "SHIFT"]
    outputs = ["Q"]
    clocks = ["CNT", "SCK"]
    function = {"Q": "IQ"}
    ff = {"clocked_on": "(SHIFT&SCK)|(!SHIFT&CNT)", "next_state": "(SHIFT&SI)|(!SHIFT&IQN)"}
    constraint_when = {("SI", "SCK"): "SHIFT"}

    def _load(self, d, q, t):
        """Shift q in with SCK while SHIFT is high and SCK starts low."""
        p = self.pace
        d.set("SI", q, t)
        d.edge("SCK", t + p)
        d.edge("SCK", t + 2 * p)
        return t + 3 * p

    def _count_mode(self, d, q, t):
        """Store q, then leave shift mode while SCK and CNT are low."""
        t = self._load(d, q, t)
        d.edge("SHIFT", t)
        return t + self.pace

    def arcs(self):
        return [
            ("cnt_q", "CNT", "Q", [True, False], "rising_edge", "non_unate", "!SHIFT",
             list(product([0, 1], [0, 1]))),
            ("sck_q", "SCK", "Q", [True, False], "rising_edge", "non_unate", "SHIFT", [0, 1]),
            # a SHIFT edge clocks the bit when the newly selected clock is high, which the SHIFT rule forbids
            ("shift_rise_q", "SHIFT", "Q", [True, False], "rising_edge", "non_unate", "SCK&!CNT", [0]),
            ("shift_fall_q", "SHIFT", "Q", [True, False], "falling_edge", "non_unate", "CNT&!SCK", [0]),
        ]

    def arc_case(self, key, side, slew, load):
        p = self.pace
        events = []
        if key == "cnt_q":
            si, sck = side
            d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
            t = self._count_mode(d, 0, 0.3)
            d.set("SCK", sck, t)
            d.set("SI", si, t)
            t += p
            full = d.full(slew)
            rec, end = self.event(d, "CNT", t + full / 2 + QUIET_NS, slew, load, "Q", True, "cnt_q")
            events.append(rec)
            rec, end = self.event(d, "CNT", end + full / 2 + QUIET_NS, slew, 0.0, key="CNT/!SHIFT")
            events.append(rec)
            rec, end = self.event(d, "CNT", end + full / 2 + QUIET_NS, slew, load, "Q", False, "cnt_q")
            events.append(rec)
            return d.case({"Q": load}, end, self.step_ps(load), {"events": events, "expect": {"Q": 0}})
        if key == "sck_q":
            d = self.drive(CNT=side, SI=0, SCK=0, SHIFT=1)
            t = self._load(d, 0, 0.3)
            d.edge("SI", t)
            t += p
            full = d.full(slew)
            rec, end = self.event(d, "SCK", t + full / 2 + QUIET_NS, slew, load, "Q", True, "sck_q")
            events.append(rec)
            rec, end = self.event(d, "SCK", end + full / 2 + QUIET_NS, slew, 0.0, key="SCK/SHIFT")
            events.append(rec)
            # SI moves well before the next edge, so that it stays out of that edge's quiet window
            d.edge("SI", end + 0.1)
            rec, end = self.event(d, "SCK", end + p + full / 2 + QUIET_NS, slew, load, "Q", False, "sck_q")
            events.append(rec)
            return d.case({"Q": load}, end, self.step_ps(load), {"events": events, "expect": {"Q": 0}})
        if key == "shift_rise_q":
            d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
            t = self._count_mode(d, 0, 0.3)
            d.set("SI", 1, t)
            d.edge("SCK", t + p)
            t += 2 * p
            full = d.full(slew)
            rec, end = self.event(d, "SHIFT", t + full / 2 + QUIET_NS, slew, load, "Q", True, key)
            events.append(rec)
            t = end + p
            d.edge("SCK", t)
            d.edge("SHIFT", t + p)
            d.edge("SI", t + 2 * p)
            d.edge("SCK", t + 3 * p)
            t += 4 * p
            rec, end = self.event(d, "SHIFT", t + full / 2 + QUIET_NS, slew, load, "Q", False, key)
            events.append(rec)
            return d.case({"Q": load}, end, self.step_ps(load), {"events": events, "expect": {"Q": 0}})
        if key == "shift_fall_q":
            # SI is !Q at each SHIFT edge, so the bit changes whether the edge stores SI or !Q
            d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
            t = self._load(d, 0, 0.3)
            d.edge("SI", t)
            d.edge("CNT", t + p)
            t += 2 * p
            full = d.full(slew)
            rec, end = self.event(d, "SHIFT", t + full / 2 + QUIET_NS, slew, load, "Q", True, key)
            events.append(rec)
            t = end + p
            d.edge("CNT", t)
            d.edge("SHIFT", t + p)
            d.edge("CNT", t + 2 * p)
            d.edge("SI", t + 3 * p)
            t += 4 * p
            rec, end = self.event(d, "SHIFT", t + full / 2 + QUIET_NS, slew, load, "Q", False, key)
            events.append(rec)
            return d.case({"Q": load}, end, self.step_ps(load), {"events": events, "expect": {"Q": 0}})
        raise KeyError(key)

    def pin_cases(self, slew):
        p = self.pace
        cases = []
        plans = [("SI", 1, "SI"), ("SHIFT", 1, "SHIFT"), ("CNT", 1, "CNT/SHIFT"), ("SCK", 0, "SCK/!SHIFT")]
        for pin, shift, key in plans:
            d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
            if shift:
                t = self._load(d, 0, 0.3)
            else:
                t = self._count_mode(d, 0, 0.3)
            full = d.full(slew)
            first, end = self.event(d, pin, t + full / 2 + QUIET_NS, slew, 0.0, key=key)
            second, end = self.event(d, pin, end + full / 2 + QUIET_NS, slew, 0.0, key=key)
            cases.append(d.case({"Q": 0.0}, end, 5.0, {"events": [first, second], "expect": {"Q": 0}}))
        return cases

    def leakage_states(self):
        return [dict(CNT=c, SI=s, SCK=k, SHIFT=h, Q=q)
                for c, s, k, h, q in product([0, 1], repeat=5)]

    def leakage_case(self, state):
        p = self.pace
        q = state["Q"]
        if state["SHIFT"]:
            d = self.drive(CNT=state["CNT"], SI=0, SCK=0, SHIFT=1)
            d.set("SI", q, 0.3)
            d.edge("SCK", 0.3 + p)
            d.set("SCK", state["SCK"], 0.3 + 2 * p)
            d.set("SI", state["SI"], 0.3 + 3 * p)
            t = 0.3 + 4 * p
        else:
            d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
            t = self._count_mode(d, q ^ state["CNT"], 0.3)
            d.set("SCK", state["SCK"], t)
            d.set("SI", state["SI"], t + p)
            d.set("CNT", state["CNT"], t + 2 * p)
            t += 3 * p
        return self._leakage(d, t, {"Q": q})

    def constraints(self):
        return [
            ("SI", "SCK", "setup_rising", [("rise_constraint", [0, 1]), ("fall_constraint", [0, 1])]),
            ("SI", "SCK", "hold_rising", [("rise_constraint", [0, 1]), ("fall_constraint", [0, 1])]),
            ("SHIFT", "SCK", "setup_rising", [("rise_constraint", list(product([0, 1], [0, 1]))),
                                              ("fall_constraint", [0, 1])]),
            ("SHIFT", "SCK", "hold_falling", [("rise_constraint", list(product([0, 1], [0, 1])))]),
        ]

    def widths(self):
        # sides are the stored Q and the level of the other clock, which the clock mux still sees
        sides = list(product([0, 1], [0, 1]))
        return [("CNT", [("rise_constraint", sides), ("fall_constraint", sides)]),
                ("SCK", [("rise_constraint", sides), ("fall_constraint", sides)])]

    def constraint_case(self, pin, related, kind, direction, side, x, span, con_slew, rel_slew):
        p = self.pace
        lo, hi = span
        rising = direction == "rise_constraint"
        if pin == "SI":
            cnt = side
            d = self.drive(CNT=cnt, SI=0, SCK=0, SHIFT=1)
            fc, fr = d.full(con_slew), d.full(rel_slew)
            if kind == "setup_rising":
                start = 1 - rising
                t = self._load(d, start, 0.3)
                tc = t + 0.2 + hi + fc / 2 + fr / 2
                d.edge("SI", tc - x, con_slew)
                d.edge("SCK", tc, rel_slew)
                expect = rising
                last = max(tc - x + fc / 2, tc + fr / 2)
            else:
                old = 1 - rising
                t = self._load(d, 1 - old, 0.3)
                d.set("SI", old, t)
                tc = t + p + fr / 2 + fc / 2 - lo
                d.edge("SCK", tc, rel_slew)
                d.edge("SI", tc + x, con_slew)
                expect = old
                last = max(tc + x + fc / 2, tc + fr / 2)
            end = last + 1.5 * p
            return d.case({"Q": 0.0}, end, 10.0, {"expect": {"Q": expect}})
        if pin == "SHIFT" and kind == "setup_rising" and rising:
            cnt, q = side
            d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
            fc, fr = d.full(con_slew), d.full(rel_slew)
            t = self._count_mode(d, q ^ cnt, 0.3)
            d.set("CNT", cnt, t)
            d.set("SI", 1 - q, t + p)
            t += 2 * p
            tc = t + 0.2 + hi + fc / 2 + fr / 2
            d.edge("SHIFT", tc - x, con_slew)
            d.edge("SCK", tc, rel_slew)
            end = max(tc - x + fc / 2, tc + fr / 2) + 1.5 * p
            return d.case({"Q": 0.0}, end, 10.0, {"expect": {"Q": 1 - q}})
        if pin == "SHIFT" and kind == "setup_rising":
            q = side
            d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
            fc, fr = d.full(con_slew), d.full(rel_slew)
            t = self._load(d, q, 0.3)
            d.set("SI", 1 - q, t)
            t += p
            tc = t + 0.2 + hi + fc / 2 + fr / 2
            d.edge("SHIFT", tc - x, con_slew)
            d.edge("SCK", tc, rel_slew)
            end = max(tc - x + fc / 2, tc + fr / 2) + 1.5 * p
            return d.case({"Q": 0.0}, end, 10.0, {"expect": {"Q": q}})
        if pin == "SHIFT" and kind == "hold_falling":
            cnt, q = side
            d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
            fc, fr = d.full(con_slew), d.full(rel_slew)
            t = self._count_mode(d, q ^ cnt, 0.3)
            d.set("CNT", cnt, t)
            d.set("SI", 1 - q, t + p)
            t += 2 * p
            high = 1.0 * p + fr + fc - lo
            tc = t + fr / 2 + high + fr / 2
            d.edge("SCK", tc - high, rel_slew)
            d.edge("SCK", tc, rel_slew)
            d.edge("SHIFT", tc + x, con_slew)
            end = max(tc + x + fc / 2, tc + fr / 2) + 1.5 * p
            return d.case({"Q": 0.0}, end, 10.0, {"expect": {"Q": q}})
        raise KeyError((pin, kind, direction))

    def width_case(self, pin, direction, side, x, slew):
        p = self.pace
        d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
        full = d.full(slew)
        q, other = side
        if pin == "CNT":
            t = self._count_mode(d, q, 0.3)
            d.set("SCK", other, t)
            t += p
        else:
            t = self._load(d, q, 0.3)
            d.set("CNT", other, t)
            d.edge("SI", t + p)
            t += 2 * p
        if direction == "fall_constraint":
            d.edge(pin, t)
            t += p
            if pin == "SCK":
                d.edge("SI", t)
                t += p
        end = d.pulse(pin, t + full / 2 + QUIET_NS, x, slew) + 1.5 * p
        expect = 1 - q if direction == "rise_constraint" else q
        return d.case({"Q": 0.0}, end, 10.0, {"expect": {"Q": expect}})


PLANS = {"dh_hitlatch": HitLatch, "dh_cntbit": CountBit}
