# hq_sc2 layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import scnet  # noqa: E402

scnet.main("hq_sc2")
