"""bucketphase measurements"""

from .capture import CaptureError, read_capture
from .measure import (
    Spectrum,
    crossings,
    mean_code,
    phase_figures,
    ring_figures,
    ring_frequency,
    sample_codes,
    sndr,
    subring_phase,
)

__all__ = [
    "CaptureError",
    "Spectrum",
    "crossings",
    "mean_code",
    "phase_figures",
    "read_capture",
    "ring_figures",
    "ring_frequency",
    "sample_codes",
    "sndr",
    "subring_phase",
]
