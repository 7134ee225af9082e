"""Figures of the miyodac benches, measured from the waveforms that ngspice writes."""

from .benches import BENCHES
from .files import read_marks, read_table
from .signals import (clip_record, decay_time_constant, endpoint_code_errors, endpoint_dnl_inl,
                      falling_edges, peak_deviation, rail_margin, settling_time, sfdr_dbc, window_mean)
