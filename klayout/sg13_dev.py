"""The kit's SG13_dev PCell library, for scripts run under `klayout -zz` or
$PYTHON_EXE, where klayout's autorun may or may not have registered it."""

import os
import sys

try:
    import pya as kdb  # inside klayout, or the klayout wheel's pya
except ImportError:  # pragma: no cover
    import klayout.db as kdb


def ensure_library():
    """Register SG13_dev from KLAYOUT_PATH unless it is registered already; False if it can't be."""
    if kdb.Library.library_by_name("SG13_dev") is not None:
        return True
    kpath = os.environ.get("KLAYOUT_PATH") or os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    for d in kpath.split(os.pathsep):
        py = os.path.join(d, "python")
        if os.path.isdir(os.path.join(py, "sg13g2_pycell_lib")):
            for p in (py, os.path.join(py, "pycell4klayout-api", "source", "python")):
                if p not in sys.path:
                    sys.path.append(p)
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
            break
    return kdb.Library.library_by_name("SG13_dev") is not None
