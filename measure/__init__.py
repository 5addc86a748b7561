"""KEET waveform measurements."""
