"""Lumped three-port model of the front end's 1:2 transformer balun."""

import os

# The matrices are small, so one BLAS thread each leaves the shared cores free.
for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")
