"""Figures of the wake bench: the doublet after the wake and the trim error of its search.

usage: python3 -m measurements.wake [--dir RUN_FOLDER] [--plot FILE.png]
"""
import sys

from measurements import pulser

if __name__ == "__main__":
    sys.exit(pulser.main("wake"))
