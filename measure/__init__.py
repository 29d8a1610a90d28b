"""Measurements on the Hutquad benches' waveforms."""
