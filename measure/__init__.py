"""Raw-file reader and RF figures for the dholna benches."""

from .rawfile import Plot, RawFileError, find_plot, read_raw
from .rf import (
    band_max,
    band_min,
    crossing,
    dbm_from_peak,
    gain_db,
    iip3_dbm,
    imbalance_db,
    noise_factor,
    noise_figure_db,
    phase_error_deg,
    s11_db,
    s11_from_z,
    settling_time,
    tone_amplitude,
    value_at,
)
