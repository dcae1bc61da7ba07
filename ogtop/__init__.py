# ------------------------------------------------------------------
# __init__.py       Ogtop cell library and topology study
# ------------------------------------------------------------------
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
