"""Numba, set up for the compiled parts of the solver."""

import hashlib
import os
from pathlib import Path

# LLVM's tuning for the host CPU miscompiles on some of our machines, so every kernel is built for the
# generic target. Numba reads both variables when it is first imported.
os.environ["NUMBA_CPU_NAME"] = "generic"

# Numba checks a cached function against its own file only, so the solver's cached Newton loop would go
# on calling an old lookup after kernels.py changed. The cache folder is named by the sources of every
# compiled module instead.
PACKAGE = Path(__file__).resolve().parent
SOURCES = ("compiled.py", "kernels.py", "sparse.py", "solver.py")
DIGEST = hashlib.sha256(b"".join((PACKAGE / name).read_bytes() for name in SOURCES)).hexdigest()[:16]
os.environ["NUMBA_CACHE_DIR"] = str(PACKAGE / "__pycache__" / f"numba-{DIGEST}")

import numba  # noqa: E402
from numba.core import cgutils, types  # noqa: E402
from numba.extending import intrinsic  # noqa: E402

if numba.config.CPU_NAME != "generic" or numba.config.CPU_FEATURES != "":
    raise ImportError(f"numba was imported before kitrap and compiles for CPU {numba.config.CPU_NAME!r} "
                      f"with features {numba.config.CPU_FEATURES!r}, not the generic target")
if Path(numba.config.CACHE_DIR) != Path(os.environ["NUMBA_CACHE_DIR"]):
    raise ImportError(f"numba was imported before kitrap and caches in {numba.config.CACHE_DIR}")

__all__ = ["cgutils", "intrinsic", "numba", "types"]
