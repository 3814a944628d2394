import json
import os
import sys
from pathlib import Path

import numpy as np

from fanlight.names import table_names

# stands in for make tables: records its arguments in FAKE_MAKE_RECORD, exits with FAKE_MAKE_EXIT if that is set,
# and otherwise writes every table into GMID with FAKE_MAKE_SECONDS as its time and nothing else
Path(os.environ["FAKE_MAKE_RECORD"]).write_text(json.dumps(sys.argv[1:]))
if os.environ.get("FAKE_MAKE_EXIT"):
    sys.exit(int(os.environ["FAKE_MAKE_EXIT"]))
folder = Path(next(argument for argument in sys.argv[1:] if argument.startswith("GMID=")).removeprefix("GMID="))
folder.mkdir(parents=True, exist_ok=True)
for name in table_names():
    np.savez(folder / f"{name}.npz", seconds=np.array(float(os.environ.get("FAKE_MAKE_SECONDS", "20"))))
