"""Measurement and simulation helpers of the sorrel-quad LO generator."""
