"""Trimmed 1.000 MHz RC relaxation oscillator: measurement and trim."""
