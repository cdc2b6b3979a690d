def source_amplitude(pin_pp, ratio):
    """Source amplitude that gives pin_pp at the pins.

    The ratio is |V(pins)| / |V(source)| from a low-frequency AC run. It can
    never exceed 1 because the termination divides the source, so a larger
    value is rejected (it is most likely the reciprocal).
    """
    if not 0 < ratio <= 1:
        raise ValueError(f"pin-to-source ratio {ratio} is outside (0, 1]")
    return pin_pp / ratio
