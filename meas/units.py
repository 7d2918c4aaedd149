import re

from meas.errors import MeasError

SUFFIXES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}

# trailing unit letters ("5mA", "1F") are refused rather than ignored as spice does,
# because "1F" would silently read as one femto
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)


def spice_value(text):
    match = NUMBER.fullmatch(str(text).strip())
    if match is None:
        raise MeasError(f"cannot read {text!r} as a number")
    number, suffix = match.groups()
    return float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)
