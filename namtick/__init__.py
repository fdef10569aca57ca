"""Namtick measurement and model helpers."""

import os

# One thread a process: OpenBLAS otherwise starts a thread per core on importing numpy, which
# costs most of a CPU second in every short bench run.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
