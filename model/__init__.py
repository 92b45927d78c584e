"""HASP sampled loop model."""
