#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pipit_tcam.sim.replica_check import DECK, deck  # noqa: E402

(ROOT / DECK).write_text(deck())
