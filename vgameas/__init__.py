"""Measurements of the dB-linear TGC amplifier benches."""
