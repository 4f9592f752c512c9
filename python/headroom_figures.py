#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# headroom_figures.py   drain margins from the headroom bench's log
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from nwr.headroom import main  # noqa: E402

sys.exit(main(sys.argv))
