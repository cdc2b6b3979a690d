import re

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
QUANTITY = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?")


def parse_quantity(text):
    """Number with an optional SPICE scale suffix, such as 400p or 2.5g."""
    match = QUANTITY.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value, suffix = match.groups()
    return float(value) * SCALES.get(suffix, 1.0)
