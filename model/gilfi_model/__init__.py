"""GILFI error and noise model."""
