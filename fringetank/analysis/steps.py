"""Step error and span of a per-code table written by an ngspice bench."""
import math
import os
import re
import sys
from pathlib import Path

# Fields must be plain decimals, because float() alone would also take nan, inf and 1_0.
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", re.ASCII)


class TableError(ValueError):
    pass


def number(text):
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def read_columns(path, names):
    """Rows of the named columns of a wrdata table with wr_vecnames set, with their line numbers."""
    path = Path(path)
    if len(set(names)) != len(names):
        raise TableError(f"columns {names!r} repeat a name")

    # TEXT
    try:
        text = path.read_bytes().decode("ascii")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise TableError(f"{path} is not a text table") from None
    lines = [(index, line.split()) for index, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise TableError(f"{path} is empty")

    # HEADER
    _, header = lines[0]
    if any(number(name) is not None for name in header):
        raise TableError(f"{path} has no header of vector names on its first line")
    for name in names:
        if header.count(name) != 1:
            found = f"no {name!r} column" if name not in header else f"{name!r} more than once"
            raise TableError(f"{path} header {' '.join(header)!r} has {found}")
    indices = [header.index(name) for name in names]

    # ROWS
    rows = []
    for line_number, fields in lines[1:]:
        where = f"{path} line {line_number}"
        if len(fields) != len(header):
            raise TableError(f"{where} has {len(fields)} fields, the header has {len(header)}")
        parsed = [number(field) for field in fields]
        if None in parsed:
            raise TableError(f"{where} field {fields[parsed.index(None)]!r} is not a finite number")
        rows.append((line_number, tuple(parsed[index] for index in indices)))
    if not rows:
        raise TableError(f"{path} has 0 rows, at least 1 is needed")
    return rows


def read_table(path, column, code_column="code"):
    """Values of column indexed by code, from a wrdata table with wr_vecnames set.

    The codes must be exactly 0 to N-1, with N a power of two and at least 2.
    """
    path = Path(path)
    if column == code_column:
        raise TableError(f"column {column!r} is the code column")

    values = {}
    for line_number, (code, value) in read_columns(path, (code_column, column)):
        where = f"{path} line {line_number}"
        if not code.is_integer():
            raise TableError(f"{where} code {code!r} is not a whole number")
        code = int(code)
        if code < 0:
            raise TableError(f"{where} code {code} is out of range")
        if code in values:
            raise TableError(f"{where} repeats code {code}")
        values[code] = value

    # CODES
    count = len(values)
    if count < 2:
        raise TableError(f"{path} has {count} rows, at least 2 are needed")
    missing = sorted(set(range(count)) - set(values))
    if missing:
        outside = sorted(code for code in values if code >= count)
        raise TableError(f"{path} codes must run 0 to {count - 1} for {count} rows, "
                         f"so code {outside[0]} is out of range and {missing[0]} is missing")
    if count & (count - 1):
        raise TableError(f"{path} has {count} codes, not a power of two")
    return [values[code] for code in range(count)]


def finite(values):
    if len(values) < 2:
        raise ValueError(f"{len(values)} values, at least 2 are needed")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"value {value!r} is not a finite number")
    return [float(value) for value in values]


def step_errors(values):
    """DNL of each step from code k-1 to code k, in LSB of the endpoint fit."""
    values = finite(values)
    full_scale = values[-1] - values[0]
    lsb = full_scale / (len(values) - 1)
    if not 0 < lsb < math.inf:
        raise ValueError(f"full scale {full_scale:g} from code 0 to code {len(values) - 1} "
                         "is not positive and finite, so the steps cannot be judged")
    errors = [(values[k] - values[k - 1]) / lsb - 1 for k in range(1, len(values))]
    if not all(math.isfinite(error) for error in errors):
        raise ValueError("a step error is not finite")
    return errors


def dnl_lsb(values):
    """Largest magnitude of the step errors, in LSB."""
    return max(abs(error) for error in step_errors(values))


def span_ratio(values):
    """Largest over smallest value."""
    values = finite(values)
    if min(values) <= 0:
        raise ValueError(f"value {min(values):g} is not positive")
    ratio = max(values) / min(values)
    if not math.isfinite(ratio):
        raise ValueError("span ratio is not finite")
    return ratio


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    ratio = "--ratio" in arguments
    arguments = [argument for argument in arguments if argument != "--ratio"]
    usage = "usage: python3 -m fringetank.analysis.steps TABLE COLUMN [--ratio] [--codes N]"
    try:
        # ARGUMENTS
        codes = None
        if "--codes" in arguments:
            at = arguments.index("--codes")
            if at + 1 >= len(arguments) or not arguments[at + 1].isdigit():
                raise ValueError(usage)
            codes = int(arguments[at + 1])
            del arguments[at:at + 2]
        if len(arguments) != 2 or any(argument.startswith("-") for argument in arguments):
            raise ValueError(usage)
        table, column = arguments
        folder = os.environ.get("SIGNOFF_DIR")
        if folder == "":
            raise ValueError("SIGNOFF_DIR is set but empty")
        path = Path(folder) / table if folder is not None else Path(table)

        # FIGURES
        values = read_table(path, column)
        if codes is not None and len(values) != codes:
            raise ValueError(f"{path} has {len(values)} codes, the bench has {codes}")
        errors = step_errors(values)
        figures = {"dnl_lsb": dnl_lsb(values)}
        if ratio:
            figures["ratio"] = span_ratio(values)
    except ValueError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    # REPORT
    steps = " ".join(f"{k}:{error:+.4g}" for k, error in enumerate(errors, 1))
    print(f"{path} {column} DNL per code in LSB {steps}", file=sys.stderr)
    # The shortest text that reads back as the same float, so a figure just past a limit never
    # rounds onto it.
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
