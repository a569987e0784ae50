"""Conversion run of the transfer bench: levels and modes."""

from pathlib import Path

import conversions
import transfer


def test_conversion_job_takes_every_level_in_both_modes():
    columns = [1.96, 1.04, 1.775, 1.225, 1.633, 1.31, 1.536, 1.465]
    name, function, arguments = transfer.conversion_job("work", "header.spice", "cells.spice", columns)
    assert name == "conversions" and function is conversions.convert
    # folder, header, netlist, columns, modes
    assert arguments[0] == Path("work/conversions")
    assert arguments[3] == columns + columns
    assert arguments[4] == [6] * 8 + [1] * 8
