"""Bowdac bench measurements."""


class MeasureError(ValueError):
    """A waveform or figure that cannot be measured."""


__all__ = ["MeasureError"]
