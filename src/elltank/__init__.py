"""elltank: LC tank, VCO and LDO sizing for IHP SG13G2."""

import os

# numpy, scipy and every ngspice child run on one thread: the machine is shared and the
# solves are small. Set here once and never later, because the sizing starts ngspice from
# several threads and a change to the environment while a process starts fails it (EFAULT).
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

__version__ = "0.1.0"


def stamp(text):
    """First line of a generated file.

    It names the command or the parameters alone, never the paths or the spelling of the
    options, so `make` and a command typed by hand write the same file.
    """
    return f"{text} (elltank {__version__})"
