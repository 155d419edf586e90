"""Checks the Makefile's variables before any simulation; one line of error and exit 2 when one is wrong.

usage: python3 scripts/check_args.py corner=tt temp=27 vin=0.12 seeds=10   (any subset)
       python3 scripts/check_args.py notemp=flow temp=27                    (a command that takes no TEMP)
       python3 scripts/check_args.py conditions corner=ss [temp=85]          (prints the conditions a run will use)

A corner means the same conditions in every command: its own supply and temperature as the locked limits' corners
give them (tt 1.8 V 27 C, ss 1.71 V -40 C, ff 1.89 V 85 C). temp= is checked only when TEMP was given on make's
command line; a command that cannot honour a temperature (notemp=COMMAND) refuses it.
"""
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "fosca_flash.limits.toml")
# What a command that takes no TEMP runs instead, said in its refusal.
NO_TEMP = {
    "flow": "the OpenROAD flow times the encoder at the kit's slow and fast Liberty corners, at their own temperatures",
    "layout": "Magic draws the array; nothing is simulated",
    "lvs": "signoff's drc, lvs and pex of the drawn array simulate nothing",
    "test": "the sign-off runs every row at the corners and temperatures the limits name",
    "signoff": "the sign-off runs every row at the corners and temperatures the limits name",
    "pytest": "the project's tests run at the conditions each test names",
    "encoder-tb": "the encoder's logic bench has no temperature",
}


def corners():
    """The locked limits' corners: name -> (vdd, temp)."""
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: (c["vdd"], c["temp"]) for c in table["corner"]}


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def check(name, text):
    if name == "corner":
        if text not in corners():
            return f"CORNER={text!r} is not a corner; allowed: {', '.join(corners())}"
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
    words = dict(word.partition("=")[::2] for word in argv if word != "conditions")
    refuse = words.pop("notemp", None)
    if refuse is not None and "temp" in words:
        print(f"error: TEMP={words['temp']!r} is not taken by make {refuse}: {NO_TEMP[refuse]}; allowed: leave TEMP "
              f"out", file=sys.stderr)
        return 2
    for name, text in words.items():
        error = check(name, text.strip())
        if error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    if "conditions" in argv and "corner" in words:
        vdd, temp = corners()[words["corner"]]
        if "temp" in words:
            print(f"conditions: corner {words['corner']} ({vdd} V) at TEMP = {float(words['temp']):g} C, as given")
        else:
            print(f"conditions: corner {words['corner']} at its own {vdd} V and {temp} C (the locked limits' corner; "
                  f"TEMP=X sets another temperature)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
