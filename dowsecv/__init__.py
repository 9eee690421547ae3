"""Trim procedure and measurements of the dowsecv capacitance-to-voltage readout."""
