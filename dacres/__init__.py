"""Sizing and views of redundant current-steering DAC cores on IHP SG13G2."""


class DacresError(Exception):
    """A failure that the user can act on: a bad input, a missing tool or a failed run."""
