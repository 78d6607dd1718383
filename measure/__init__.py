"""OVECIM measurement scripts."""

import os

# Keep numpy's BLAS on one thread. Its worker threads start at every import and
# spin on every core, which costs more CPU than a post-processing run itself.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
