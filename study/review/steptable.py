import sys
import numpy as np

for path in sys.argv[1:]:
    data = np.loadtxt(path, skiprows=1)
    time, ix = data[:, 0], data[:, 1]
    before = ix[time < 19e-9].mean()
    tail = ix[time > 450e-9]
    final = tail.mean()
    step = final - before
    after = ix[time > 20e-9]
    overshoot = 100 * (after.max() - final) / step
    print("%-55s step %+.3f uA  overshoot %.1f%%  last 150 ns ripple %.4f uA p-p" % (path, step * 1e6, overshoot, (tail.max() - tail.min()) * 1e6))
