BIT_RATE = 2e9                  # bits a second on each line
UI = 1 / BIT_RATE


def unit_interval(rate):
    """Seconds a bit at the given rate in bits a second."""
    try:
        rate = float(rate)
    except (TypeError, ValueError):
        raise ValueError(f"the bit rate {rate!r} is not a number") from None
    if not 1e9 <= rate <= 5e9:
        raise ValueError(f"a bit rate of {rate:g} b/s is outside 1 to 5 Gb/s")
    return 1 / rate
