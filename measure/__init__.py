"""Measurements of the originbias benches."""
