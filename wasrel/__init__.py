"""Measurement and estimation code for the Wasrel oscillator benches."""
