"""Distance error from reading error through RSSI = -10 n log10(d) + P1."""


def distance_ratio(error_db, exponent):
    """Estimated over true distance when the reading is error_db above the true level."""
    if exponent <= 0:
        raise ValueError(f"the path-loss exponent must be positive, not {exponent}")
    return 10 ** (-error_db / (10 * exponent))


def distance_error_pct(error_db, exponent):
    """Distance error in percent for a reading error of either sign.

    A reading |e| dB low overestimates the distance by 10^(|e|/10n) - 1, which is larger than the
    underestimate 1 - 10^(-|e|/10n) that a reading |e| dB high gives, so the larger one is returned
    for a conformance band of +-|e|."""
    return 100 * (distance_ratio(-abs(error_db), exponent) - 1)
