"""Drystac: matched layout primitives for sky130A, their characterisation and the CCII built from them."""

import os

# One thread per process: the project runs many processes side by side on shared cores, and numpy's OpenBLAS
# would otherwise start a thread per core for the small matrices of the CCII's loop model.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
