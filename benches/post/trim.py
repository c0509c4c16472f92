# ==============================================================================
# trim.py    range and step of the gain-match trim
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail, read_table, trim_figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / "trim.txt", 2)
        low, high, step = trim_figures(table[:, 0], table[:, 1])
    except MeasureError as error:
        fail(str(error))
    print(f"low_pct = {low:.3f}")
    print(f"high_pct = {high:.3f}")
    print(f"step_pct = {step:.4f}")


if __name__ == "__main__":
    main()
