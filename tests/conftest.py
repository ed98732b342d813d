import sys
from pathlib import Path

# the benches import each other by plain module name, as they do when run as scripts
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
