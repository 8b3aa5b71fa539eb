"""Behavioural model of the modulator driver lane."""
