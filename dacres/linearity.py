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


def _line(levels):
    """Levels as floats and the step of their end-point line, or the reason that there is none."""
    levels = numpy.asarray(levels, dtype=float)
    if levels.ndim not in (1, 2) or levels.shape[-1] < 3:
        raise DacresError(f"a transfer curve needs at least 3 codes in one or two dimensions, not shape {levels.shape}")
    if not numpy.all(numpy.isfinite(levels)):
        raise DacresError("a transfer curve holds a value that is not finite")
    step = (levels[..., -1] - levels[..., 0]) / (levels.shape[-1] - 1)
    if numpy.any(step == 0):
        raise DacresError("a transfer curve has equal end points, so it has no end-point line")
    return levels, step[..., None]


def end_point(levels):
    """INL and DNL of transfer curves in LSB of the line through their end points.

    levels holds one output per code in code order, one row per draw (or a single curve). A curve
    whose end points are equal, or that holds a value that is not finite, has no line to measure
    against."""
    levels, step = _line(levels)
    ideal = levels[..., :1] + step * numpy.arange(levels.shape[-1])
    return Linearity(inl=(levels - ideal) / step, dnl=numpy.diff(levels, axis=-1) / step - 1)


def worst(levels):
    """Greatest |INL| and |DNL| of each curve, bit for bit those of end_point(levels).inl_lsb and .dnl_lsb.

    Rounding is monotone, so the greatest |INL| is the largest deviation from the line divided by the
    step, and the greatest |DNL| comes from the widest or the narrowest code step. The arrays of every
    code are never built."""
    levels, step = _line(levels)
    ideal = numpy.multiply(step, numpy.arange(levels.shape[-1], dtype=float))
    ideal += levels[..., :1]
    deviation = numpy.subtract(levels, ideal, out=ideal)
    largest = numpy.maximum(numpy.abs(deviation.max(axis=-1)), numpy.abs(deviation.min(axis=-1)))
    inl = largest / numpy.abs(step[..., 0])

    steps = numpy.subtract(levels[..., 1:], levels[..., :-1], out=deviation[..., 1:])
    step = step[..., 0]
    dnl = numpy.maximum(numpy.abs(steps.max(axis=-1) / step - 1), numpy.abs(steps.min(axis=-1) / step - 1))
    return inl, dnl
