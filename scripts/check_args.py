"""Checks the Makefile's variables before any simulation; one line of error and exit 2 when one is wrong.

usage: python3 scripts/check_args.py corner=tt temp=27 vin=0.12 seeds=10   (any subset)
"""
import math
import sys

CORNERS = ("tt", "ss", "ff")


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def check(name, text):
    if name == "corner":
        if text not in CORNERS:
            return f"CORNER={text!r} is not a corner; allowed: {', '.join(CORNERS)}"
    elif name == "temp":
        value = number(text)
        if value is None or not -40 <= value <= 85:
            return f"TEMP={text!r} is not a temperature of the specification; allowed: a number from -40 to 85 (C)"
    elif name == "vin":
        value = number(text)
        if value is None or abs(value) > 0.5:
            return f"VIN={text!r} is not allowed; allowed: a differential input in volts from -0.5 to 0.5"
    elif name == "seeds":
        if not text.isdigit() or not 2 <= int(text) <= 100:
            return f"SEEDS={text!r} is not allowed; allowed: a whole number of mismatch seeds from 2 to 100"
    else:
        return f"unknown variable {name}"
    return None


def main(argv):
    for word in argv:
        name, _, text = word.partition("=")
        error = check(name, text.strip())
        if error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
