"""Command line arguments"""

import argparse


def count(text):
    """argparse type of a count such as --workers or --trials: a whole number of 1 or more."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number; give a whole number of 1 or more") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1; give a whole number of 1 or more")
    return value
