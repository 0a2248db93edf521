"""Generalized time- and transfer-constant (TTC) analysis of a SPICE netlist.

    from ttc import analyse, ac_bandwidth
    res = analyse("col.sp", input="vvcm", output="col", header="corner.sp")
    print(res.report())
    ac = ac_bandwidth("col.sp", input="vvcm", output="col", header="corner.sp")

Theory: A. Hajimiri, "Generalized Time- and Transfer-Constant Circuit
Analysis", Sections IV-VI.
"""

import os as _os

# One BLAS thread: on a shared machine a threaded BLAS makes the small dense
# solves here hundreds of times slower.  Effective only where numpy is not yet
# imported; otherwise set OPENBLAS_NUM_THREADS=1 before starting Python.
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    _os.environ.setdefault(_var, "1")

from .core import ACResult, ExtraPort, Port, TTCError, TTCResult, ac_bandwidth, analyse

__all__ = ["analyse", "ac_bandwidth", "TTCResult", "ACResult", "Port", "ExtraPort", "TTCError"]
