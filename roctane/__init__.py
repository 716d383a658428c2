import os

# one thread a run: parallel work runs as separate processes, and BLAS threads only spin on our small arrays
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
