import math
from pathlib import Path

import numpy as np

FULL_SCALE = 1024


class CodeFileError(ValueError):
    pass


def read_codes(path, count):
    """Read a code file written by ngspice wrdata: one 'index code' pair a line.

    The file must hold exactly `count` codes, indexed 0 to count-1 in order,
    each an integer from 0 to 1023, and end with a newline. Anything else
    raises CodeFileError.
    """
    path = Path(path)
    if not path.is_file():
        raise CodeFileError(f"{path}: no such file")

    # wrdata ends every line, so a missing last newline means a cut file whose
    # last line may still parse
    text = path.read_text()
    if not text.endswith("\n"):
        raise CodeFileError(f"{path}: no newline at the end, the file was cut")

    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise CodeFileError(f"{path}:{number}: expected 'index code', got {line!r}")
        try:
            index, value = (float(field) for field in fields)
        except ValueError:
            raise CodeFileError(f"{path}:{number}: not a number: {line!r}") from None
        if not (math.isfinite(index) and math.isfinite(value)):
            raise CodeFileError(f"{path}:{number}: not finite: {line!r}")
        if index != len(codes):
            raise CodeFileError(f"{path}:{number}: index {index:g}, expected {len(codes)}")
        code = round(value)
        if abs(value - code) > 1e-6 or not 0 <= code < FULL_SCALE:
            raise CodeFileError(f"{path}:{number}: {value!r} is not a 10-bit code")
        codes.append(code)

    if len(codes) != count:
        raise CodeFileError(f"{path}: {len(codes)} codes, expected {count}")
    return np.array(codes, dtype=int)
