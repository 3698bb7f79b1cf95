import dataclasses

import numpy

from . import DacresError


@dataclasses.dataclass(frozen=True)
class Linearity:
    inl: numpy.ndarray        # per draw and code, LSB of the end-point line
    dnl: numpy.ndarray        # per draw and code step, LSB of the end-point line

    @property
    def inl_lsb(self):
        """Greatest |INL| of each draw."""
        return numpy.max(numpy.abs(self.inl), axis=-1)

    @property
    def dnl_lsb(self):
        """Greatest |DNL| of each draw."""
        return numpy.max(numpy.abs(self.dnl), axis=-1)

    def passed(self, inl_max, dnl_max):
        return (self.inl_lsb <= inl_max) & (self.dnl_lsb <= dnl_max)


def end_point(levels):
    """INL and DNL of transfer curves in LSB of the line through their end points.

    levels holds one output per code in code order, one row per draw (or a single curve). A curve
    whose end points are equal, or that holds a value that is not finite, has no line to measure
    against."""
    levels = numpy.asarray(levels, dtype=float)
    if levels.ndim not in (1, 2) or levels.shape[-1] < 3:
        raise DacresError(f"a transfer curve needs at least 3 codes in one or two dimensions, not shape {levels.shape}")
    if not numpy.all(numpy.isfinite(levels)):
        raise DacresError("a transfer curve holds a value that is not finite")
    codes = levels.shape[-1]
    step = (levels[..., -1] - levels[..., 0]) / (codes - 1)
    if numpy.any(step == 0):
        raise DacresError("a transfer curve has equal end points, so it has no end-point line")
    step = step[..., None]
    ideal = levels[..., :1] + step * numpy.arange(codes)
    return Linearity(inl=(levels - ideal) / step, dnl=numpy.diff(levels, axis=-1) / step - 1)
