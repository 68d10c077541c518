"""Measurements of the hubward-rx benches."""
