"""Measurement code and model of the pawl_biquad channel."""
