# ---------------------------------------------------------------------------------------------
# test_sizes.py: the committed size include against a fresh one
# ---------------------------------------------------------------------------------------------
# The committed include must be what `make tables; make size` writes.

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_size_include_is_rebuilt(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/tables.py")], check=True, capture_output=True)
    out = tmp_path / "sizes.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/size.py"), str(out)], check=True, capture_output=True)
    assert out.read_text() == (ROOT / "spice/sizes.spice").read_text()
