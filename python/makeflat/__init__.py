"""makeflat: budget, characterisation and bench scripts of the receiver lane.

Every bench runs one thread a process, as its ngspice runs do: the benches run side by side on
all cores, and the numerical libraries' own thread pools would only spin beside them. These
defaults must be set before numpy is first imported; a value already in the environment stands.
"""

import os

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
del _name
