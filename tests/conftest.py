import sys
from pathlib import Path

# plain `pytest` does not put the repository root on the path, `python3 -m pytest` does
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
