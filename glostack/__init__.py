"""Measurement and bench code for the glostack power amplifier."""
