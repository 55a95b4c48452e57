"""Measurements on simulated lane waveforms: PRBS checking, eye opening and tap fitting."""
