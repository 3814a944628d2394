import os
import sys
from pathlib import Path

# stands in for run_lvs.py: prints the file named by FAKE_LVS_CASE and exits with FAKE_LVS_EXIT
case = os.environ.get("FAKE_LVS_CASE")
if case:
    sys.stdout.write(Path(case).read_text())
sys.exit(int(os.environ.get("FAKE_LVS_EXIT", "0")))
