"""Reader of ngspice wrdata tables."""

from pathlib import Path

import numpy as np

COUNT_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")


class DataError(Exception):
    pass


def count_word(count):
    return COUNT_WORDS[count] if 0 <= count < len(COUNT_WORDS) else str(count)


def count_words(count, noun):
    """'two columns', 'one column', '12 columns'."""
    return f"{count_word(count)} {noun}" if count == 1 else f"{count_word(count)} {noun}s"


def vector_name(word):
    """v(rf_out) as rf_out, xdut.env as xdut_env."""
    return word.split("(")[-1].rstrip(")").replace(".", "_")


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read(path, columns=None, required=(), scale="scale", min_rows=2):
    """Names and rows of a table written with wr_singlescale, with or without
    the name row of wr_vecnames. The first column is the scale and must rise.

    columns fixes the number of columns, or else the name row or the first
    row sets it. required lists names that the name row must hold."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]

    # Take the name row, if there is one
    names = []
    if lines and not is_number(lines[0].split()[0]):
        names = [vector_name(word) for word in lines[0].split()]
        lines = lines[1:]
    if len(lines) < max(min_rows, 1):
        raise DataError(f"{path}: fewer than {count_words(min_rows, 'row')} of data")

    # Check every row against the expected width
    expected = columns or len(names) or len(lines[0].split())
    if names and len(names) != expected:
        raise DataError(f"{path}: the name row has {count_words(len(names), 'column')}, "
                        f"{count_word(expected)} are expected")
    rows = np.empty((len(lines), expected))
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != expected:
            raise DataError(f"{path}: row {number} has {count_words(len(words), 'column')}, "
                            f"{count_word(expected)} are needed")
        try:
            rows[number - 1] = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}: unreadable row {number}, not numeric: {line.strip()[:60]!r}") from None

    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: the data hold nan or inf")
    missing = [name for name in required if name not in names]
    if missing:
        raise DataError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise DataError(f"{path}: {scale} does not rise")
    return names, rows
