"""Raw-file reader and RF figures for the dholna benches."""

from .headroom import least_headroom
from .rawfile import Plot, RawFileError, find_plot, read_raw
from .rf import (
    band_max,
    band_min,
    crossing,
    dbm_from_peak,
    gain_db,
    iip2_dbm,
    iip3_dbm,
    im2_frequencies,
    imbalance_db,
    mean_after,
    noise_factor,
    noise_figure_db,
    phase_error_deg,
    s11_db,
    s11_from_z,
    settled_mean,
    settling_time,
    tone_amplitude,
    two_tone_iip2_dbm,
    two_tone_iip3_dbm,
    value_at,
)
from .worst import greatest, greatest_drift, least
from .loop import (
    BrokenLoop,
    LoopEditError,
    break_gates,
    dc_loop_gain_db,
    device_count,
    insert_probe,
    loop_phase_deg,
    phase_margin,
    positional,
    probe_lines,
    read_tian_runs,
    statements,
    tian_control,
    tian_loop_gain,
    unity_crossings,
)
