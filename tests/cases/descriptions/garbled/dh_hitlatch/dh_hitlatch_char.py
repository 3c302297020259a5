"""A description cut off in the middle of its class."""
from tessel.characterise.plan import Plan


class HitLatch(Plan):
    cell = "dh_hitlatch"
    inputs = ["HIT", "CLR"
