#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# photon_figures.py   print the figures of a photon bench
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from nwr.photons import main  # noqa: E402

sys.exit(main(sys.argv))
