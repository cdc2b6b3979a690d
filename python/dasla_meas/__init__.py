from .errors import DataError
from .eye import Eye, eye_opening, eye_title, plot_eye
from .link import LinkResult, bit_errors, sample_bits
from .los import LosResult, high_spans, los_figures, settles_low
from .prbs import prbs
from .response import (bandwidth, fit_two_poles, gain_at, limit_amplitude, two_pole_bandwidth,
                       two_pole_response, white_equivalent)
from .runlog import log_figures, pwl_crossing
from .scaling import source_amplitude
from .stimulus import pwl_points, read_bits, source_line, write_bits, write_stimulus
from .trim import code_value, logic_level, search_codes
from .units import parse_quantity
from .waveform import centre_samples, crossing_phase, crossings, jitter_pp, settle_time, settled_pp, swing_pp, window
from .wrdata import read_waveform, read_wrdata
