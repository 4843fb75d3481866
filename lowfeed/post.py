import os
import sys


def run(measure, name):
    """Entry point of a bench's post script: figures of the run in $SIGNOFF_DIR, printed as name = value."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{name}: SIGNOFF_DIR is not set")
    try:
        figures = measure(folder)
    except ValueError as error:
        sys.exit(f"{name}: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value}")
