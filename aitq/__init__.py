"""AITQ bench and model code."""
