"""skobal_balun: the lumped three-port model of the front end's 1:2 transformer balun.

See doc/balun.md; the command line is `python3 -m balun --help`.
"""

import os

# The matrices are small: one BLAS thread each (the machine is shared).
for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")
