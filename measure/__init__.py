"""Measurements of the volant-conveyor benches."""
