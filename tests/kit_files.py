import os
import pathlib

import pytest


def kit_liberty_path():
    root = os.environ.get("PDK_ROOT")
    path = pathlib.Path(root or "") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    path = path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    if not root or not path.is_file():
        pytest.fail(f"no typical sg13g2_stdcell Liberty under PDK_ROOT={root!r}")
    return path
