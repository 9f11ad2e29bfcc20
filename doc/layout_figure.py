"""Generator of doc/grucap_core_layout.png: the drawn core from build/layout/grucap_core.gds.

Run with the machine's KLayout Python ($PYTHON_EXE doc/layout_figure.py) after `make layout`.
"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/grucap_core.gds"
PNG = ROOT / "doc/grucap_core_layout.png"


def main():
    if not GDS.exists():
        raise SystemExit(f"{GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(GDS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 700, 900)
    print(f"wrote {PNG} from {GDS}")


if __name__ == "__main__":
    sys.exit(main())
