from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# raise when a measurement's definition changes, so that cached figures are not reused
MEASURE_VERSION = 1
