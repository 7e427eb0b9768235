"""Measurement code of the fortrim delta-sigma modulator."""
