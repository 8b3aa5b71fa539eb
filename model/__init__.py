"""Behavioural model and measurements of the modulator driver lane."""
