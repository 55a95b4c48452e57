"""Plots for the datasheet."""
