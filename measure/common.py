import argparse
import math
import os
import re
import sys
from pathlib import Path

from .rawfile import RawError, load


class MeasureError(Exception):
    pass


def parser(description):
    result = argparse.ArgumentParser(description=description)
    result.add_argument("--dir", type=Path, help="run folder holding the raw files (default $SIGNOFF_DIR)")
    return result


def parse(options):
    # argparse takes a value such as "-30,-20" for an option, so it is glued to its option first
    words = []
    for word in sys.argv[1:]:
        if words and re.match(r"--[\w-]+$", words[-1]) and re.match(r"-[\d.]", word):
            words[-1] += "=" + word
        else:
            words.append(word)
    return options.parse_args(words)


def read(args, filename, names):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
    if not Path(folder).is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return load(Path(folder) / filename, names)


def decibels(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasureError(f"cannot take the level of {ratio}")
    return 20 * math.log10(ratio)


def report(figures):
    # Check every figure before printing any, so a bad one leaves no partial result.
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def run(body):
    try:
        body()
    except (MeasureError, RawError, OSError, ValueError) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)
