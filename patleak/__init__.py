"""Measurement code of the patleak refresh timer."""
