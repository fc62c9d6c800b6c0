"""obelisk-gauge: CBCM capacitance monitor tool."""

import os

# Keep numpy's BLAS on one thread, set before numpy loads
# Every run is one worker, and a pool of threads on each core would cost most of numpy's import
# in each of the hundreds of post-script runs of a signoff.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
