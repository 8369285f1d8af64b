# Hand models and analyses

import math


def is_number(value) -> bool:
    """True for a finite int or float; a bool is not a number here."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)
