# ---------------------------------------------------------------------------------------------
# loop_behav.py: lock figures of the behavioural loop
# ---------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import lock  # noqa: E402
import runlog  # noqa: E402
import spice  # noqa: E402

runlog.require()
data = Path(os.environ["SIGNOFF_DIR"]) / "behav.dat"
d = np.loadtxt(data)
t, vref, vfb, vctrl, vvco = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
m = lock.measure(t, vref, vfb, vctrl, vvco, 1.8, 20, 50e6)
for k in ("locked", "vctrl_v", "phase_error_ps", "ref_fb_spread_ps", "freq_error_ppm"):
    spice.figure(k, m[k])
