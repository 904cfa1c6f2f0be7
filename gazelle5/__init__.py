"""Measurement scripts for the Gazelle5 VCO benches."""


class MeasureError(Exception):
    """A measurement could not be made from the data it was given."""
