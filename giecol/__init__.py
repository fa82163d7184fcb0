import os
import sys
from pathlib import Path

from .measure import MeasureError
from .rawfile import RawFileError


def run_dir():
    """Folder of the bench run, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise RawFileError(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def post_main(measure):
    """Run a post script body, print its figures, exit non-zero on any problem."""
    try:
        figures = measure()
    except (RawFileError, MeasureError, ValueError, OSError) as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
