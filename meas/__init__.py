from .droop import droop_uv_per_ns, slope_uv_per_ns
from .errors import MeasurementError
from .record import Record, read_wrdata
from .samples import falling_edges, held_samples, rising_edges, single_edge
from .spectrum import amplitude_spectrum, sfdr_dbc
from .tone import Tone, ToneRatio, cancellation_depth_db, fit_tone, ratio_db
from .worst import largest, largest_magnitude, smallest

__all__ = [
    "MeasurementError",
    "Record", "read_wrdata",
    "rising_edges", "falling_edges", "single_edge", "held_samples",
    "amplitude_spectrum", "sfdr_dbc",
    "Tone", "ToneRatio", "fit_tone", "ratio_db", "cancellation_depth_db",
    "slope_uv_per_ns", "droop_uv_per_ns",
    "largest_magnitude", "largest", "smallest",
]
