"""Characterisation description of dh_pswitch: the SLEEP to SLEEP_O arc, its supplies and leakage states."""
from tessel.characterise.plan import QUIET_NS, Plan


class PowerSwitch(Plan):
    cell = "dh_pswitch"
    inputs = ["SLEEP"]
    outputs = ["SLEEP_O"]
    clocks = []
    function = {"SLEEP_O": "SLEEP"}
    ff = {}
    passive = []
    # VDD is the switched rail; it has its own source at vdd, as signoff biases it
    supplies = {"VDDG": "vdd"}
    power = "VDDG"
    switched = {"VDD": {"switch_function": "SLEEP", "pg_function": "VDDG"}}

    def settle(self, load_pf):
        # SLEEP_O's small inverter also drives the header's gate, so at the largest loads an edge gets
        # about seven time constants; a shorter wait leaves its tail in the next edge's energy window.
        return self.pace * (0.8 + 40.0 * load_pf)

    def arcs(self):
        return [("sleep_o", "SLEEP", "SLEEP_O", [True, False], "combinational", "positive_unate", None, [None])]

    def _pair(self, d, slew, load, key, measured):
        """A rising and a falling SLEEP edge, each given time to settle."""
        full = d.full(slew)
        out = "SLEEP_O" if measured else None
        events = []
        end = 0.3
        for rising in (True, False):
            record, end = self.event(d, "SLEEP", end + full / 2 + QUIET_NS, slew, load, out,
                                     rising if measured else None, key)
            events.append(record)
        return events, end

    def arc_case(self, key, side, slew, load):
        if key != "sleep_o":
            raise KeyError(key)
        d = self.drive(SLEEP=0)
        events, end = self._pair(d, slew, load, key, True)
        return d.case({"SLEEP_O": load}, end, self.step_ps(load), {"events": events, "expect": {"SLEEP_O": 0}})

    def pin_cases(self, slew):
        # Every SLEEP edge switches SLEEP_O, so these unloaded edges are measured for the pin's charge only.
        d = self.drive(SLEEP=0)
        events, end = self._pair(d, slew, 0.0, "SLEEP", False)
        return [d.case({"SLEEP_O": 0.0}, end, 5.0, {"events": events, "expect": {"SLEEP_O": 0}})]

    def leakage_states(self):
        return [dict(SLEEP=0), dict(SLEEP=1)]

    def leakage_case(self, state):
        d = self.drive(SLEEP=0)
        d.set("SLEEP", state["SLEEP"], 0.3)
        return self._leakage(d, 0.3 + self.pace, {"SLEEP_O": state["SLEEP"]})

    def constraints(self):
        return []

    def widths(self):
        return []


PLAN = PowerSwitch
