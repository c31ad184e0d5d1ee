"""Meanta DAC macro."""
