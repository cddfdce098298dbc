"""Slotune clock generator: bench runners, waveform measurements and the loop model."""
