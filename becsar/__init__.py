"""Measurements and error budget of the becsar converter."""
