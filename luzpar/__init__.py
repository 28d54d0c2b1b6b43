"""Luzpar ECG channel: measurements, trim procedure and noise estimate."""
