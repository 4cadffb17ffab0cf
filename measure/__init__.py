"""Waveform measurements of salvage-frontend: demodulated pulses, PIE symbols and conversion efficiency."""
