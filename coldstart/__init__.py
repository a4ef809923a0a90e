"""Sizing tool for the 100 mV start-up clock on sky130."""


class ColdstartError(Exception):
    """A stop with a message that names the item at fault."""
