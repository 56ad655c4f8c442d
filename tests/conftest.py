# Test setup

import sys
from pathlib import Path

# put the repository root ahead of any installed copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
