import sys
import numpy as np

data = np.loadtxt(sys.argv[1], skiprows=1)
vz, ix = data[:, 0], data[:, 1]
gm = np.gradient(ix, vz)
k0 = np.argmin(abs(vz - 0.9))
zero = np.interp(0, ix, vz) if np.all(np.diff(ix) > 0) else float("nan")
inside = np.where(abs(gm / gm[k0] - 1) <= 0.1)[0]
print("Ix(vref) = %+.3f uA  gm(vref) = %.4f mS  Vz at Ix=0: %.4f V (%+.1f mV)  10%% gm window %.3f..%.3f V  Ix at 0.7/1.1 V: %+.2f/%+.2f uA" % (
    ix[k0] * 1e6, gm[k0] * 1e3, zero, (zero - 0.9) * 1e3, vz[inside.min()], vz[inside.max()], ix[0] * 1e6, ix[-1] * 1e6))
