import sys
from pathlib import Path

# repo root on the path, so plain pytest finds cemgen too
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
