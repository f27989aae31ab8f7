# ============================================================================
# __init__.py    bit-by-bit model of the receive lane
# ============================================================================
import sys
from pathlib import Path

# The channel generator and the bench sources are imported from the project
# tree, which is not installed, so its root goes on the path first.
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def figures(params, seed=1):
    from .estimate import figures as run
    return run(params, seed)
