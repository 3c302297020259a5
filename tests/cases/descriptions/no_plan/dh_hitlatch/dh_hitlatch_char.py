"""A description that names its plan class as a string."""
PLAN = "HitLatch"
