# ============================================================================
# rxbench    measurement package of the lane benches
# ============================================================================
import sys
from pathlib import Path

# The benches share the model's pattern source, rail currents and lock
# judge, so the project root goes on the path for model/.
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
