"""Measurements of the hatchpump benches."""
