"""Measurement code for the column readout benches."""
