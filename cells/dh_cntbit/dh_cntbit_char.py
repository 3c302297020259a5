"""Characterisation description of dh_cntbit: arcs, side states, constraint and width pins, leakage states."""
from itertools import product

from tessel.characterise.plan import QUIET_NS, Plan


class CountBit(Plan):
    cell = "dh_cntbit"
    inputs = ["CNT", "SI", "SCK", "SHIFT"]
    outputs = ["Q"]
    clocks = ["CNT", "SCK"]
    function = {"Q": "IQ"}
    ff = {"clocked_on": "(SHIFT&SCK)|(!SHIFT&CNT)", "next_state": "(SHIFT&SI)|(!SHIFT&IQN)"}
    # input edges that switch no output: (pin, when, rise key, fall key)
    passive = [("CNT", "SHIFT", "CNT/SHIFT", "CNT/SHIFT"), ("CNT", "!SHIFT", None, "CNT/!SHIFT"),
               ("SCK", "!SHIFT", "SCK/!SHIFT", "SCK/!SHIFT"), ("SCK", "SHIFT", None, "SCK/SHIFT"),
               ("SI", None, "SI", "SI"), ("SHIFT", None, "SHIFT", "SHIFT")]
    constraint_when = {("SI", "SCK"): "SHIFT"}

    @staticmethod
    def _stored(q, ck):
        """The nets of the closed latch that store Q = q: the slave's while ck is low, else the master's."""
        return {"m1": 1 - q, "m2": q} if ck else {"s1": q, "qn": 1 - q}

    def _load(self, d, q, t, held=False):
        """Shift q in with SCK while SHIFT is high and SCK starts low. Held, SI has been at q
        since the operating point with !q stored, as after an unbounded hold, so the floating nodes
        of the data mux sit where leakage leaves them when the SCK edge flips the bit."""
        p = self.pace
        if held:
            d.hold(self._stored(1 - q, 0), SI=q)
        d.set("SI", q, t)
        d.edge("SCK", t + p)
        d.edge("SCK", t + 2 * p)
        return t + 3 * p

    def _count_mode(self, d, q, t, held=False):
        """Store q, then leave shift mode while SCK and CNT are low."""
        t = self._load(d, q, t, held)
        d.edge("SHIFT", t)
        return t + self.pace

    def _count_state(self, d, cnt, q, held=False):
        """Count mode storing q, with CNT at cnt and SI at !q, ready for SHIFT to rise."""
        p = self.pace
        t = self._count_mode(d, q ^ cnt, 0.3, held)
        d.set("CNT", cnt, t)
        d.set("SI", 1 - q, t + p)
        return t + 2 * p

    def _shift_pair(self, d, t, slew, load, key, between):
        """A SHIFT edge that raises Q, the pins of `between` one pace apart to make the state
        again, and a SHIFT edge that lowers Q."""
        p = self.pace
        full = d.full(slew)
        first, end = self.event(d, "SHIFT", t + full / 2 + QUIET_NS, slew, load, "Q", True, key)
        t = end + p
        for n, pin in enumerate(between):
            d.edge(pin, t + n * p)
        t += len(between) * p
        second, end = self.event(d, "SHIFT", t + full / 2 + QUIET_NS, slew, load, "Q", False, key)
        return d.case({"Q": load}, end, self.step_ps(load), {"events": [first, second], "expect": {"Q": 0}})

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
            return self._shift_pair(d, t + 2 * p, slew, load, key, ["SCK", "SHIFT", "SI", "SCK"])
        if key == "shift_fall_q":
            # SI is !Q at each SHIFT edge, so the bit changes whether the edge stores SI or !Q
            d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
            t = self._load(d, 0, 0.3)
            d.edge("SI", t)
            d.edge("CNT", t + p)
            return self._shift_pair(d, t + 2 * p, slew, load, key, ["CNT", "SHIFT", "CNT", "SI"])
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

    # Every constraint and pulse width is found from two histories, and the Liberty gives the worse:
    # fresh, the preparation's edges a few nanoseconds before the measured ones, and held, from
    # the operating point as after an unbounded hold. The data mux's PMOS node between the pairs
    # of SHIFT and SI and of shn and qn floats while SHIFT and SI are high, and leakage and the
    # edge of qn take it far lower than a fresh preparation leaves it, which delays dr's rise.
    histories = (False, True)

    def constraints(self):
        def sides(states):
            return list(product(states, self.histories))

        return [
            ("SI", "SCK", "setup_rising", [("rise_constraint", sides([0, 1])), ("fall_constraint", sides([0, 1]))]),
            ("SI", "SCK", "hold_rising", [("rise_constraint", sides([0, 1])), ("fall_constraint", sides([0, 1]))]),
            ("SHIFT", "SCK", "setup_rising", [("rise_constraint", sides(list(product([0, 1], [0, 1])))),
                                              ("fall_constraint", sides([0, 1]))]),
            ("SHIFT", "SCK", "hold_falling", [("rise_constraint", sides(list(product([0, 1], [0, 1]))))]),
        ]

    def widths(self):
        # sides are the stored Q and the level of the other clock, which the clock mux still sees,
        # each from both histories
        sides = list(product(product([0, 1], [0, 1]), self.histories))
        return [("CNT", [("rise_constraint", sides), ("fall_constraint", sides)]),
                ("SCK", [("rise_constraint", sides), ("fall_constraint", sides)])]

    def constraint_case(self, pin, related, kind, direction, side, x, span, con_slew, rel_slew):
        p = self.pace
        lo, hi = span
        rising = direction == "rise_constraint"
        side, held = side
        if pin == "SI":
            cnt = side
            d = self.drive(CNT=cnt, SI=0, SCK=0, SHIFT=1)
            fc, fr = d.full(con_slew), d.full(rel_slew)
            if kind == "setup_rising":
                start = 1 - rising
                t = self._load(d, start, 0.3, held)
                tc = t + 0.2 + hi + fc / 2 + fr / 2
                d.edge("SI", tc - x, con_slew)
                d.edge("SCK", tc, rel_slew)
                expect = rising
                last = max(tc - x + fc / 2, tc + fr / 2)
            else:
                old = 1 - rising
                t = self._load(d, 1 - old, 0.3, held)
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
            t = self._count_state(d, cnt, q, held)
            tc = t + 0.2 + hi + fc / 2 + fr / 2
            d.edge("SHIFT", tc - x, con_slew)
            d.edge("SCK", tc, rel_slew)
            end = max(tc - x + fc / 2, tc + fr / 2) + 1.5 * p
            return d.case({"Q": 0.0}, end, 10.0, {"expect": {"Q": 1 - q}})
        if pin == "SHIFT" and kind == "setup_rising":
            q = side
            d = self.drive(CNT=0, SI=0, SCK=0, SHIFT=1)
            fc, fr = d.full(con_slew), d.full(rel_slew)
            t = self._load(d, q, 0.3, held)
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
            t = self._count_state(d, cnt, q, held)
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
        (q, other), held = side
        expect = 1 - q if direction == "rise_constraint" else q
        if held:
            # the pulse comes straight from the state it leaves, held since the operating point:
            # the pulsed clock at its level before the pulse, the bit that the pulse changes stored
            before = int(direction == "fall_constraint")
            shift = int(pin == "SCK")
            levels = {pin: before, "SCK" if pin == "CNT" else "CNT": other, "SHIFT": shift}
            # in shift mode SI holds the bit that the pulse stores; in count mode it stays at q
            levels["SI"] = expect if shift else q
            d.hold(self._stored(1 - expect, before), **levels)
            end = d.pulse(pin, 0.3 + full / 2 + QUIET_NS, x, slew) + 1.5 * p
            return d.case({"Q": 0.0}, end, 10.0, {"expect": {"Q": expect}})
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
        return d.case({"Q": 0.0}, end, 10.0, {"expect": {"Q": expect}})


PLAN = CountBit
