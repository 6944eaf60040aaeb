#!/usr/bin/env python3
# ============================================================================
# gds_stream.py           reads a GDS file for the project's checks
# ============================================================================

import os

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


def read_layout(path, error):
    """The layout in path; a missing, foreign or broken file raises error."""
    if not os.path.isfile(path):
        raise error(f"no such GDS file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise error(f"not a GDS stream: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as failure:
        raise error(f"cannot read {path}: {str(failure).splitlines()[0]}")
    return layout
