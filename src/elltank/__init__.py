"""elltank: LC tank, VCO and LDO sizing for IHP SG13G2."""

import os

# numpy and scipy run on one thread: the machine is shared and the solves are small
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
