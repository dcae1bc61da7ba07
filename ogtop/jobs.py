# ------------------------------------------------------------------
# jobs.py           Worker counts of the command lines
# ------------------------------------------------------------------
import argparse
import os


def available():
    """Cores this process may run on, which taskset and CI's machine set."""
    return len(os.sched_getaffinity(0))


def count(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a count of one or more")
    return value
