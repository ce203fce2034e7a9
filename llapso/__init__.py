# ----------------------------------------------------------------------------
# __init__.py: llapso measurement package
# ----------------------------------------------------------------------------

from llapso.measure import (MeasureError, Overlap, PhaseError, RangeExtremes, Segment,
                            average, crossings, duty_cycle, frequency, overlap,
                            phase_error, range_extremes, segments, settle_time, swing)
from llapso.rawfile import Plot, RawFileError, read_raw

__all__ = [
    "MeasureError", "Overlap", "PhaseError", "Plot", "RangeExtremes", "RawFileError",
    "Segment", "average", "crossings", "duty_cycle", "frequency", "overlap",
    "phase_error", "range_extremes", "read_raw", "segments", "settle_time", "swing",
]
