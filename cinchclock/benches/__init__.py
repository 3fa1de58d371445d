"""Figures of the testbenches, computed from their waveform records."""
