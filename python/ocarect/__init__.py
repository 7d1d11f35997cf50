"""Measurements of the ocarectifier benches."""
