class DataError(ValueError):
    """Simulation data that is missing, garbled or too short for a measurement."""
