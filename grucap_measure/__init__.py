"""Figures of the grucap benches computed from simulated codes, periods and edges."""

from .measure import (
    CAP_AREA_FACTOR,
    CPAD_NOMINAL,
    TRIM_STEP,
    code_lsb,
    cref_corner,
    endpoint_inl,
    err_lsb,
    gain_slope,
    mismatch_pct,
    parse_values,
    period,
    trim_closest,
    trim_codes,
    trim_neighbour,
    trim_pick,
    trim_step,
)
from .trips import check_trips, read_wrdata, rising_edges

__all__ = [
    "CAP_AREA_FACTOR",
    "CPAD_NOMINAL",
    "TRIM_STEP",
    "code_lsb",
    "cref_corner",
    "endpoint_inl",
    "err_lsb",
    "gain_slope",
    "mismatch_pct",
    "parse_values",
    "period",
    "trim_closest",
    "trim_codes",
    "trim_neighbour",
    "trim_pick",
    "trim_step",
    "check_trips",
    "read_wrdata",
    "rising_edges",
]
