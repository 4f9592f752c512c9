#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jitter_figures.py   jitter estimate from the jitter bench's log
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from nwr.noise import main  # noqa: E402

sys.exit(main(sys.argv))
