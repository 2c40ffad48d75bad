import os
import sys
from pathlib import Path

from . import MeasureError


def data_file(argument, default_name):
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set, so {default_name} cannot be found")
    return Path(folder) / default_name


def seconds(text):
    """Parse a time such as 350n, 2.5u or 1e-9."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower().rstrip("s")
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def run(main):
    try:
        main()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
