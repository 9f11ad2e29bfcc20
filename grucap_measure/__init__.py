"""Figures of the grucap benches computed from simulated codes, periods and edges."""

from .measure import (
    CAP_AREA_FACTOR,
    CPAD_NOMINAL,
    TRIM_STEP,
    Reading,
    code_lsb,
    cref_corner,
    endpoint_inl,
    err_lsb,
    gain_slope,
    mismatch_pct,
    parse_values,
    period,
    reading,
    trim_pick,
)

__all__ = [
    "CAP_AREA_FACTOR",
    "CPAD_NOMINAL",
    "TRIM_STEP",
    "Reading",
    "code_lsb",
    "cref_corner",
    "endpoint_inl",
    "err_lsb",
    "gain_slope",
    "mismatch_pct",
    "parse_values",
    "period",
    "reading",
    "trim_pick",
]
