"""Measurement and model code of the emmer first pipeline stage."""
