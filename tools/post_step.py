#!/usr/bin/env python3
# ============================================================================
# post_step.py            run folder of a signoff post step
# ============================================================================

import os


def folder(argv, usage, error):
    """The run folder from the one argument or from SIGNOFF_DIR, raising
    error with a one-line reason when neither names a folder."""
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        raise error(usage)
    if argv:
        found = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        found = os.environ["SIGNOFF_DIR"]
    else:
        raise error("no DIR given and SIGNOFF_DIR is not set")
    if not os.path.isdir(found):
        raise error(f"no folder {found}")
    return found
