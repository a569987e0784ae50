"""Conversion runs of the transfer bench: levels, modes and numbering."""

import transfer


def test_conversion_jobs_cover_every_level_once_in_each_mode():
    columns = [1.96, 1.04, 1.775, 1.225, 1.633, 1.31, 1.536, 1.465]
    jobs = transfer.conversion_jobs("work", "header.spice", "cells.spice", columns)
    assert [name for name, _, _ in jobs] == ["conversions_1", "conversions_2", "conversions_3"]
    parts = [arguments for _, _, arguments in jobs]
    # folder, header, netlist, columns, modes, numbers, run name
    assert [part[3] for part in parts] == [columns[:4], columns[4:], columns]
    assert [part[4] for part in parts] == [[6] * 4, [6] * 4, [1] * 8]
    assert [part[5] for part in parts] == [[1, 2, 3, 4], [5, 6, 7, 8], list(range(9, 17))]
    assert [part[6] for part in parts] == ["conversions_1", "conversions_2", "conversions_3"]
    # the M = 6 runs start from rest with the full-scale level and with the level after the fourth
    assert parts[0][3][0] == 1.96 and parts[1][3][0] == 1.633
