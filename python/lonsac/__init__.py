"""Measurement and model code for the Lonsac PLL."""
