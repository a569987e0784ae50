"""Conversion run of the transfer bench: levels, modes and numbering."""

import transfer


def test_conversion_job_takes_every_level_in_both_modes():
    columns = [1.96, 1.04, 1.775, 1.225, 1.633, 1.31, 1.536, 1.465]
    name, _, arguments = transfer.conversion_job("work", "header.spice", "cells.spice", columns)
    assert name == "conversions"
    # folder, header, netlist, columns, modes, numbers, run name
    assert arguments[3] == columns + columns
    assert arguments[4] == [6] * 8 + [1] * 8
    assert arguments[5] == list(range(1, 17))
    assert arguments[6] == "conversions"
