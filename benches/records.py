"""wrdata tables from the decks' run folders."""

import warnings
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def load_table(path, columns_ok, wanted):
    """Numeric table of a wrdata file whose time column increases; columns_ok(count) says
    whether its width is one the deck writes, wanted describes that width for the error."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: not a numeric table ({error})") from None
    if data.size == 0 or data.shape[0] < 3:
        raise MeasurementError(f"{path}: empty")
    if not columns_ok(data.shape[1]):
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected {wanted}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: first column does not increase")
    return data
