"""catpix: generator of a pulse-width-modulation digital pixel front end on sky130A."""

__version__ = "0.0.1"
