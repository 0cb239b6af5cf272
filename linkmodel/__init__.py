"""Bit-by-bit link model."""
