import sys
from pathlib import Path

# a copy of the project, as a planted fault makes, must import its own knoll
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
