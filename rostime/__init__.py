"""Measurement code for the rostime time-to-digital converter benches."""

from rostime.edges import MissingEdgeError, code_at, crossing, crossings, first_rise, interval, level_at
from rostime.raw import MissingVariableError, Plot, RawError, read_plot, read_plots
from rostime.stats import Line, Linearity, Worst, fit_line, histogram_linearity, transition_linearity, worst
