# ----------------------------------------------------------------------
# __init__.py   Scurel package
# ----------------------------------------------------------------------

import os

# The step model solves many small systems; a threaded BLAS makes each
# of them twenty times slower on a shared machine, so it runs on one thread.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
