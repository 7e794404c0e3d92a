import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adcmeas.__main__ import main  # noqa: E402

record = Path(os.environ["SIGNOFF_DIR"]) / "sine_codes.txt"
sys.exit(main([str(record), "--count", "16", "--fs", "1e6", "--fin", "0.49e6"]))
