"""Kedrin 10-bit current-steering DAC."""
